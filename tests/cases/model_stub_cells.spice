* Stub cells for the model block tests
* The read port of every cell is an ideal 10 kohm resistor with 0.3 fF, so the
* current is RBL / 10 kohm whatever the cell stores, and q follows BL. The
* amplifier's RBL input is 5 fF.

.subckt bearf_cell WL BL BLB RWL RBL VDDA VDD VSS
rread RBL VSS 10k $ 180 uA at 1.8 V, a current the tests know
cpin RBL VSS 0.3f $ about one read port's drain
rq q BL 1 $ q follows BL
rqb qb BLB 1 $ qb follows BLB
.ends bearf_cell

.subckt bearf_sense RBL VREF SAE OUT OUTB VDD VSS
cin RBL VSS 5f $ the isolation pfet and latch node, roughly
rout OUT VSS 1k $ holds the output low
routb OUTB VSS 1k $ holds the output low
.ends bearf_sense
