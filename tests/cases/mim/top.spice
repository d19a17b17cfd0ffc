* two pumps and a sense block
xa1 p n pump
xa2 p n pump
xb p n sense
.end
