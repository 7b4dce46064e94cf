* mgs_comp: StrongARM latch comparator (architecture section 4)
* clk high = evaluate, clk low = reset (x and q nodes to vdd). Outputs return to zero: both low
* while clk is low; at the decision outp rises when inp > inn, outn when inn > inp. No output latch.
* Inputs: the CDAC top plates at 0.85..0.95 V, floating (about 1.6 pF each), so the input pair is
* sized for noise, with moderate, symmetric kickback (10.6 fF a side in reset at tt), not for speed.
* Noise: the pair's drain noise integrates on the x nodes until the latch takes over,
* vn^2 ~ 4kT*gamma / (gm/ID * Cx * V'), so Cx and gm/ID are set by the 0.4 mV rms budget and the
* 3 mV decision has over 0.5 ns left at ss (bench comp). Energy ~ (2 Cx + Cq + Cout) * vdd^2.
.subckt mgs_comp vdd vss inp inn clk outp outn

* tail: W=1 starves the pair to ~135 uA a side at tt (8.4 uA/um), which puts it near gm/ID = 17
XM0 tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, lvt for overdrive at 0.85 V common mode and ss_cold; 4 fingers of 4 um each for a
* common-centroid layout. size/mos_nfet_01v8_lvt.csv, gm/ID = 16.4 at 9 uA/um (L = 0.15, 0.65 V)
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* integration caps on the x nodes, 26.6 fF each (MIM, 3.5 x 3.5 um, bottom plate on vss): with the
* pair's drains they set the integration time and the input pair's share of the noise
XC1 xp vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5
XC2 xn vss sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5

* cross-coupled latch: small, so that q nodes stay light (regeneration tau ~ Cq / gm)
XM3 qn qp xp vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 qp qn xn vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 qn qp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 qp qn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to vdd: q nodes (~15 fF, W=1) and x nodes (~35 fF, W=2); time constants under 0.3 ns at
* ss_cold (size/switch.csv, pfet_01v8 at 1.3 V: 10 kohm um), so a 3.1 ns reset leaves no memory
XM7 qn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 qp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters (q high in reset -> outputs low): 10 fF load each, about fan-out 3
* (size/inverter.csv, FO4 = 58 ps at ss_cold for Wn = 0.84 um)
XM11 outp qn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 outp qn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 outn qp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 outn qp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends mgs_comp
