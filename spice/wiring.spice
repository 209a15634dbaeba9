* BUGLE wiring between blocks: estimated loads until the floorplan is drawn
.subckt bugle_wiring vss sum vbn vcn
* Estimates for metal 2 at 1 um width over substrate, 0.093 fF/um (17.5 aF/um2 area, 37.8 aF/um each edge).
* sum: MPC's drain bus to the array's cascode row, 200 um, and on to the comparator, 300 um
cws sum vss 47f
* vbn and vcn: bias cell to the array's edge, 300 um each
cwb vbn vss 28f
cwc vcn vss 28f
.ends
