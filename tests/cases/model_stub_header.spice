* Stub corner for the model block tests
* A header as signoff writes it sets vdd; the kit's pfet is a 1 fF drain here.
.param vdd=1.8
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
cdrain d b 1f $ one drain of a 1 um pfet, roughly
.ends sky130_fd_pr__pfet_01v8
