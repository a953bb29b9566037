* wire load on every local net
.param wire_c=0.15f
