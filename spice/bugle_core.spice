* BUGLE core: array, bias, replica-drain isolation and comparator
.include wiring.spice
.subckt bugle_core vdd vss iref vref rep b7 b6 b5 b4 b3 b2 b1 b0 bd cmp
* iref flows into the reference drain; bias buffers the gate line vbn
xdac vdd vss iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbias vdd vss iref iref vbn vcn ibota bias
xisolation vdd vss vref rep sum ibota ota ota isolation
xcomparator vdd vss sum x sum cmp comparator
xwiring vss sum vbn vcn bugle_wiring
.ends
