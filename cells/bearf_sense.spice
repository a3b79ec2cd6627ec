* bearf_sense latch-type read amplifier
.subckt bearf_sense RBL VREF SAE OUT OUTB VDD VSS

* isolation pair, on while SAE is low
xiso_r s  SAE RBL  VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide, so the latch node follows a falling RBL before SAE closes the pair
xiso_v sb SAE VREF VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ matched to xiso_r for equal kickback

* local enables, the latch fires only once the isolation pair is off
xsi_p saeb SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2.6:1 over the nfet puts the trip high, near where the isolation pair turns off
xsi_n saeb SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ weak for the high trip point, sized for the drawn saeb wiring
xsd_p sae_d saeb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.7 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ long, two fingers ramp the drawn foot over about 0.3 ns, still many time steps of regeneration
xsd_n sae_d saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the foot, 5 fF

* cross-coupled pair
xlp_s s  sb top  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ l=0.3 for matching, sigma Vt about 8 mV
xlp_b sb s  top  VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ twin of xlp_s
xln_s s  sb foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sense pair 2/0.3, sigma Vt about 6 mV
xln_b sb s  foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of xln_s

* latch enables
xtop  top  saeb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ keeps the pfets off RBL and VREF until SAE, l=0.18 because it is off in retention
xfoot foot sae_d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the latch current once sae_d has ramped, 2 um for a fast finish

* outputs, high only while SAE is high: OUT from s low (RBL below VREF), OUTB from sb low
xo_p1 o1 s    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR series pfet, 2x for the stack
xo_p2 OUT saeb o1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR series pfet
xo_n1 OUT s    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xo_n2 OUT saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xb_p1 b1 sb   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twin of xo_p1, keeps s and sb loads equal
xb_p2 OUTB saeb b1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twin of xo_p2
xb_n1 OUTB sb  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xb_n2 OUTB saeb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
.ends bearf_sense
