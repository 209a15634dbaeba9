BUGLE carry_schematic: the carry bench on the dac schematic, netlisted as dac_schematic
.param vdd=1.8
.include ../build/xschem/dac_schematic.spice
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 bd dac_schematic
.include carry.spice
.end
