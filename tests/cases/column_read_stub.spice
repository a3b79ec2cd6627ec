* column_read stub slice with an ideal amplifier
* The read bit line, the latch input and the amplifier's decision follow the
* slice's own node names, so that the column_read control block runs on it
* unchanged. The stored value is taken from the A0 source, which is low while
* ROW_ONE (address 5, A0 = 1) is addressed. The amplifier reads the stored value
* until VREF moves more than shift_high above or shift_low below its nominal
* level, and it gives no decision within undecided of shift_high. The deck
* that includes it sets vdd, shift_high, shift_low, undecided, kick (RBL above
* VDD on a stored 0), clamp (the latch input on a stored 1) and one_level (RBL
* on a stored 1).

.param half={vdd/2} nominal={vdd-0.25}

.subckt stub_sense rbl vref sae out outb sel
bs s 0 V = v(rbl) < clamp ? clamp : v(rbl)
bsb sb 0 V = v(vref)
bvalue value 0 V = v(sel) < half
+ ? ((nominal - v(vref)) > shift_low ? 0 : 1)
+ : ((v(vref) - nominal) > shift_high ? 1 : 0)
bready ready 0 V = v(sae) > half && abs(v(vref) - nominal - shift_high) >= undecided
bout out 0 V = v(ready) > 0.5 ? vdd * v(value) : 0
boutb outb 0 V = v(ready) > 0.5 ? vdd * (1 - v(value)) : 0
.ends stub_sense

.subckt stub_column sae vref sel out outb q
brbl rbl 0 V = v(sel) < half && v(sae) > vdd / 10 ? one_level : vdd + kick
xsa rbl vref sae out outb sel stub_sense
bq q 0 V = v(sel) < half ? vdd : 0
.ends stub_column

xcol sae vref a0_src out outb q stub_column
