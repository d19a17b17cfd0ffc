* EMF WITH AMPLITUDE CONTROL
* A bench-side loop sets the emf envelope so that the differential amplitude
* settles at v(ampset), then holds the envelope once v(agcon) falls to 0. The
* amplitude estimate is a peak detector that decays over 10 us, because the
* core clips the carrier and its RMS would set the peak 4 % low in the high
* range. It takes the positive half of v(rfp,rfn) alone, the half that the
* amplitude is read on, because the two halves clip unequally. The loop
* settles in about 10 us. v(envfix) is the envelope it starts from, or the
* whole envelope with the loop off, and the loop may take the envelope below
* it. v(agcon) also sets the integrator's speed: 1 in the low range, 3 in the
* high range, where the emf gives about a third of the amplitude per volt,
* and 0 holds the envelope.
babs rectified 0 v = max(v(rfp) - v(rfn), 0)
bcharge 0 peak i = 20m*max(v(rectified) - v(peak), 0)
cpeak peak 0 2p
rpeak peak 0 5meg
rsmooth peak ampest 10k
csmooth ampest 0 20p
cinteg integ 0 1n
rinteg integ 0 1e12
binteg 0 integ i = 1e-4*(v(ampset) - v(ampest))*v(agcon)
benv env 0 v = max(v(integ) + v(envfix), 0)
bemf emf rfn v = v(env)*v(fade)*sin({twopi*carrier_hz}*time)
