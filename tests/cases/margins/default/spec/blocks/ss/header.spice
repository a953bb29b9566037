* ss
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1 
.temp 25
.param vdd=0.7
.param rfac=1.0
.param cfac=1.0
.include "/elsewhere/zebra/signoff/params.spice"
