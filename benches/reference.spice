* BENCH REFERENCE CURRENT
* The 20 uA reaches iref through a kit pfet mirror on the reference's own rail, so an open pin rises to that rail
* and carries no current, where an ideal source would force the node. The long, wide pair keeps the copy within
* 1.2% of 20 uA for the pin anywhere from 0.9 to 1.2 V at every corner.
.subckt reference_current rail out
iset gate 0 20u
xdiode gate gate rail rail sky130_fd_pr__pfet_01v8 w=30 l=4 nf=3 ad=7.25 as=7.25 pd=52.4 ps=52.4
xmirror out gate rail rail sky130_fd_pr__pfet_01v8 w=30 l=4 nf=3 ad=7.25 as=7.25 pd=52.4 ps=52.4
.ends reference_current
