* mgs_core: the converter's analog core, wiring the five leaf blocks (architecture section 1).
* The bench adds the clock, the references and the controller (rtl/mgs_ctrl.sv in d_cosim).
* Ports: supplies and references, the differential input, every control line of the controller
* (architecture section 4, mgs_ctrl outputs) and the comparator's decision.
* Internal nets: vgp, vgn (boosted sampling gates), topp, topn (CDAC top plates: comparator input,
* amplifier input, share target), ampp, ampn (amplifier output: the slots' write bus).
.subckt mgs_core vdd vss vrefp vrefn vcm vinp vinn smp rst_top cmp_clk
+ b7 b6 b5 b4 b3 b2 b1 b0 s1p s1n s2p s2n f1 f2
+ clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 cmp_p cmp_n
XBp vdd vss smp vinp vgp mgs_bootsw
XBn vdd vss smp vinn vgn mgs_bootsw
XDAC vdd vss vrefp vrefn vcm vinp vinn vgp vgn topp topn smp rst_top
+ b7 b6 b5 b4 b3 b2 b1 b0 s1p s1n s2p s2n f1 f2 mgs_cdac
* cmp_p is high when topp > topn: the trial code is too high (mgs_ctrl reads it as bit = 0)
XCMP vdd vss topp topn cmp_clk cmp_p cmp_n mgs_comp
XAMP vdd vss vcm topp topn ampp ampn amp_rst amp_en
+ tc0 tc1 tc2 tc3 tc4 tc5 tc6 tc7 tc8 tc9 tc10 tc11 tc12 tc13 tc14 mgs_resamp
XEF vdd vss vcm ampp ampn topp topn clr chg0 chg1 chg2 sa0 sa1 sa2 sb0 sb1 sb2 sc0 sc1 sc2 mgs_efcaps
.ends mgs_core
