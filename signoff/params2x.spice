* the doubled wire load, the sign-off's variant "-D wires=2x": every parameter of params.spice,
* then the wire load on every local net at twice its default (the last definition wins)
.include "params.spice"
.param wire_c=0.3f
