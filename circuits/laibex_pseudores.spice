.subckt laibex_pseudores a b well1 well2 well3 well4 vss

* SERIES ELEMENTS
* Each element is two back-to-back pfet_01v8 with gate tied to drain, and the
* middle node is the element's well. The wells are driven from outside, so
* their leakage to the substrate bypasses the string. Minimum width and
* 1.42 um of p+ perimeter a device, because the junction at a sets the
* summing node's resistance and noise. The wells' diodes to the substrate are
* estimated in the parent, because the kit has no card for them and
* extraction finds none.
XM1A a a well1 well1 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1B node1 node1 well1 well1 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2A node1 node1 well2 well2 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2B node2 node2 well2 well2 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3A node2 node2 well3 well3 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3B node3 node3 well3 well3 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4A node3 node3 well4 well4 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4B b b well4 well4 sky130_fd_pr__pfet_01v8 l=2 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends laibex_pseudores
