BUGLE carry: MSB branch against the lower branches and the dummy at the comparator balance voltage
.param vdd=1.8
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 bd dac
.include carry.spice
.end
