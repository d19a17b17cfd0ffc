* EMF WITH AMPLITUDE CONTROL
* A bench-side loop sets the emf envelope so that the differential amplitude
* settles at v(ampset), then holds the envelope once v(agcon) falls to 0. The
* amplitude estimate is the RMS of v(rfp,rfn) times sqrt(2), filtered over
* 0.5 us, and the loop settles in about 10 us. v(envfix)
* adds a fixed envelope for runs with the loop off.
bsquare square 0 v = (v(rfp) - v(rfn))**2
rsquare square squaref 1k
csquare squaref 0 0.5n
bampest ampest 0 v = sqrt(2*max(v(squaref), 0))
cinteg integ 0 1n
rinteg integ 0 1e12
binteg 0 integ i = 1e-4*(v(ampset) - v(ampest))*v(agcon)
benv env 0 v = max(v(integ), 0) + v(envfix)
bemf emf rfn v = v(env)*v(fade)*sin({twopi*carrier_hz}*time)
