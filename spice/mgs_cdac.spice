* mgs_cdac: 8-bit binary differential CDAC with bottom-plate sampling, the step array Cs and the
* fine units f1, f2 (architecture sections 2-5).
* Ports: vdd vss vrefp vrefn vcm vinp vinn vgp vgn topp topn smp rst_top
*        b7 b6 b5 b4 b3 b2 b1 b0 s1p s1n s2p s2n f1 f2
* (the plan's port `cal` is not here: calibration mode is the controller holding smp low while b
*  holds the mid code, so the drivers set the bottom plates during the top reset; docs/notes.md)
*
* Unit Cu = sky130_fd_pr__cap_mim_m3_1 W=1 L=1 (2.645 fF nominal). Every capacitor that sets the
* loop coefficient k is an integer array of Cu, so the kit's capacitor corners (which move every
* plate edge) cancel in the ratios [B-3]. MIM c0 (top plate) is on the floating top-plate net;
* c1 (metal 3, more parasitic to substrate) is the driven bottom plate.
* Per side: bits 128..1 and one dummy unit: Cdac = 256 Cu; Cs = two halves of 20 Cu.
*
* Levels: while smp = 1 every bit's bottom plate tracks vin through its sampling nfet (gate vg from
* mgs_bootsw) and the drivers are off; rst_top = 1 holds both top plates at vcm. When rst_top
* opens (sampling instant) and then smp, the drivers set the trial code:
*   bit i, b = 1: P bottom -> vrefp, N bottom -> vrefn; b = 0: P -> vrefn, N -> vrefp.
*   P dummy: f1 = 1 -> vrefp, else vrefn (+1/2 LSB); N dummy: f2 = 1 -> vcm, else vrefp (+1/4 LSB).
*   The dummies sample vin too, so the transfer is symmetric with f1 = f2 = 0.
*   Cs half X (not sampled, at vcm while neither control is high): sXp = 1: P -> vrefp, N -> vrefn;
*   sXn = 1: P -> vrefn, N -> vrefp; both high is decoded as vcm. A step from one reference to the
*   other gives 2 x 20 LSB-units of 0.8 V (second plan review, case 1).
* Then (topp - topn) = (Cdac/Ctot) * (DAC(code) - (vinp - vinn)), DAC = 0.8 V * (2*code/256 - 1).

* ---- logic cells (static CMOS, minimum size unless stated; size/inverter.csv: FO4 ~50 ps at tt,
* ~60 ps at ss_cold, far inside the 3.1 ns half cycle) ----
.subckt mgs_cdac_inv vdd vss a y
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
.ends mgs_cdac_inv

.subckt mgs_cdac_invw vdd vss a y wn=0.42
* a sized inverter (wp = 2 wn) for the switch gates
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W={2*wn} L=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58}
.ends mgs_cdac_invw

.subckt mgs_cdac_nand2 vdd vss a b y
XMn1 y a x vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMn2 x b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMp1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMp2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
.ends mgs_cdac_nand2

.subckt mgs_cdac_nor2 vdd vss a b y
XMn1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMn2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMp1 y a x vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
XMp2 x b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
.ends mgs_cdac_nor2

* ---- one bit's bottom plate: sampling nfet and the tri-state reference driver ----
* en = 1 drives: d = 1 -> vrefp (pmos), d = 0 -> vrefn (nmos). enb = not en (= smp).
* Widths scale with the bit weight (params). The MSB (128 Cu, ~0.34 pF, seen through ~0.27 pF
* effective) settles to 1/4 LSB (7 tau) in 3 ns with Ron <= 1.6 kohm: size/switch.csv at
* ss_cold gives pfet at 1.3 V 10.1 kohm*um -> wp = 8 um (1.3 kohm), nfet at 0.5 V 1.9 kohm*um ->
* wn = 2 um (0.9 kohm); sampling nfet with Vgs ~ 1.55 V (boosted) ~1 kohm*um -> ws = 4 um gives
* tau = 0.1 ns against the 37.5 ns of tracking. Smaller bits scale down to the 0.42 um minimum.
.subckt mgs_cdac_bit vdd vss vrefp vrefn vin vg en enb d bot ws=0.42 wp=0.42 wn=0.42
XMs bot vg vin vss sky130_fd_pr__nfet_01v8 W={ws} L=0.15 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58}
XG1 vdd vss en d pg mgs_cdac_nand2
XG2 vdd vss enb d ng mgs_cdac_nor2
XMp bot pg vrefp vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMn bot ng vrefn vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends mgs_cdac_bit

* ---- the N dummy's cell: a bit cell whose low leg goes to vcm through an lvt transmission gate.
* A plain nfet passing vcm (0.9 V) has little overdrive at ss and 1.7 V (its source at 0.9 V
* raises its threshold), as every other switch to vcm here is an lvt transmission gate: so is
* this one (w = 0.42: 17 kohm*um / 0.42 = 40 kohm against ~6 fF of 1 Cu and junctions, tau =
* 0.25 ns) [O-r4]. The zero-find's 1/4-LSB trial settles within 3 ns at ss_hot either way (the
* search's frames at ss_hot, 2026-12-21: the top plates the same to 0.002 mV at c8).
.subckt mgs_cdac_bitcm vdd vss vrefp vcm vin vg en enb d bot ws=0.42 wp=0.42 wm=0.42
XMs bot vg vin vss sky130_fd_pr__nfet_01v8 W={ws} L=0.15 ad={0.29*ws} as={0.29*ws} pd={2*ws+0.58} ps={2*ws+0.58}
XG1 vdd vss en d pg mgs_cdac_nand2
XG2 vdd vss enb d ng mgs_cdac_nor2
XI1 vdd vss ng ngb mgs_cdac_inv
XMp bot pg vrefp vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMcn bot ng vcm vss sky130_fd_pr__nfet_01v8_lvt W={wm} L=0.15 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
XMcp bot ngb vcm vdd sky130_fd_pr__pfet_01v8_lvt W={wm} L=0.35 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
.ends mgs_cdac_bitcm

* ---- a three-level driver (vrefp / vcm / vrefn) for the step array ----
* up = 1 -> vrefp, dn = 1 -> vrefn, neither (or both) -> vcm through an lvt transmission gate
* (size/switch.csv: 17 kohm*um at 0.9 V, ss_cold; w = 2 um -> 8.5 kohm for a 20 Cu half:
* tau = 0.45 ns) [O-r4].
.subckt mgs_cdac_tri vdd vss vrefp vrefn vcm up dn bot wp=1 wn=0.5 wm=2
XI1 vdd vss up upb mgs_cdac_inv
XI2 vdd vss dn dnb mgs_cdac_inv
* pmos on when up & !dn: pg = nand(up, dnb)
XG1 vdd vss up dnb pg mgs_cdac_nand2
* nmos on when dn & !up: ng = nor(dnb, up)
XG2 vdd vss dnb up ng mgs_cdac_nor2
* vcm when neither drives: m = nor(pg_b, ng) -> cmn = and(pg, !ng)
XI3 vdd vss ng ngb mgs_cdac_inv
XG3 vdd vss pg ngb cmb mgs_cdac_nand2
XI4 vdd vss cmb cm mgs_cdac_inv
XMp bot pg vrefp vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XMn bot ng vrefn vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XMcn bot cm vcm vss sky130_fd_pr__nfet_01v8_lvt W={wm} L=0.15 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
XMcp bot cmb vcm vdd sky130_fd_pr__pfet_01v8_lvt W={wm} L=0.35 ad={0.29*wm} as={0.29*wm} pd={2*wm+0.58} ps={2*wm+0.58}
.ends mgs_cdac_tri

.subckt mgs_cdac vdd vss vrefp vrefn vcm vinp vinn vgp vgn topp topn smp rst_top
+ b7 b6 b5 b4 b3 b2 b1 b0 s1p s1n s2p s2n f1 f2
* driver enable: en = not smp (drivers off while the bottom plates track vin)
XIen vdd vss smp en mgs_cdac_inv
* N side takes the complement of each bit
XIb7 vdd vss b7 b7b mgs_cdac_inv
XIb6 vdd vss b6 b6b mgs_cdac_inv
XIb5 vdd vss b5 b5b mgs_cdac_inv
XIb4 vdd vss b4 b4b mgs_cdac_inv
XIb3 vdd vss b3 b3b mgs_cdac_inv
XIb2 vdd vss b2 b2b mgs_cdac_inv
XIb1 vdd vss b1 b1b mgs_cdac_inv
XIb0 vdd vss b0 b0b mgs_cdac_inv

* -- P side: binary array 128..1 + dummy (256 Cu) --
XCp7 topp bp7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=128 mult=128
XCp6 topp bp6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=64 mult=64
XCp5 topp bp5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=32 mult=32
XCp4 topp bp4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=16 mult=16
XCp3 topp bp3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=8 mult=8
XCp2 topp bp2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=4 mult=4
XCp1 topp bp1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=2 mult=2
XCp0 topp bp0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
XCpd topp bpd sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
XDp7 vdd vss vrefp vrefn vinp vgp en smp b7 bp7 mgs_cdac_bit ws=4 wp=8 wn=2
XDp6 vdd vss vrefp vrefn vinp vgp en smp b6 bp6 mgs_cdac_bit ws=2 wp=4 wn=1
XDp5 vdd vss vrefp vrefn vinp vgp en smp b5 bp5 mgs_cdac_bit ws=1 wp=2 wn=0.5
XDp4 vdd vss vrefp vrefn vinp vgp en smp b4 bp4 mgs_cdac_bit ws=0.5 wp=1 wn=0.42
XDp3 vdd vss vrefp vrefn vinp vgp en smp b3 bp3 mgs_cdac_bit ws=0.42 wp=0.5 wn=0.42
XDp2 vdd vss vrefp vrefn vinp vgp en smp b2 bp2 mgs_cdac_bit
XDp1 vdd vss vrefp vrefn vinp vgp en smp b1 bp1 mgs_cdac_bit
XDp0 vdd vss vrefp vrefn vinp vgp en smp b0 bp0 mgs_cdac_bit
XDpd vdd vss vrefp vrefn vinp vgp en smp f1 bpd mgs_cdac_bit

* -- N side: the same array, bits complemented --
XCn7 topn bn7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=128 mult=128
XCn6 topn bn6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=64 mult=64
XCn5 topn bn5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=32 mult=32
XCn4 topn bn4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=16 mult=16
XCn3 topn bn3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=8 mult=8
XCn2 topn bn2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=4 mult=4
XCn1 topn bn1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=2 mult=2
XCn0 topn bn0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
XCnd topn bnd sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1
XDn7 vdd vss vrefp vrefn vinn vgn en smp b7b bn7 mgs_cdac_bit ws=4 wp=8 wn=2
XDn6 vdd vss vrefp vrefn vinn vgn en smp b6b bn6 mgs_cdac_bit ws=2 wp=4 wn=1
XDn5 vdd vss vrefp vrefn vinn vgn en smp b5b bn5 mgs_cdac_bit ws=1 wp=2 wn=0.5
XDn4 vdd vss vrefp vrefn vinn vgn en smp b4b bn4 mgs_cdac_bit ws=0.5 wp=1 wn=0.42
XDn3 vdd vss vrefp vrefn vinn vgn en smp b3b bn3 mgs_cdac_bit ws=0.42 wp=0.5 wn=0.42
XDn2 vdd vss vrefp vrefn vinn vgn en smp b2b bn2 mgs_cdac_bit
XDn1 vdd vss vrefp vrefn vinn vgn en smp b1b bn1 mgs_cdac_bit
XDn0 vdd vss vrefp vrefn vinn vgn en smp b0b bn0 mgs_cdac_bit
* N dummy: samples vinn like the others; driven to vrefp (f2 = 0) or vcm (f2 = 1): the bit
* cell with its low leg an lvt TG to vcm (mgs_cdac_bitcm) and d = not f2.
XIf2 vdd vss f2 f2b mgs_cdac_inv
XDnd vdd vss vrefp vcm vinn vgn en smp f2b bnd mgs_cdac_bitcm

* -- step array Cs: two halves of 20 Cu per side, three-level drivers --
XCs1p topp bs1p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=20 mult=20
XCs2p topp bs2p sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=20 mult=20
XCs1n topn bs1n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=20 mult=20
XCs2n topn bs2n sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=20 mult=20
XT1p vdd vss vrefp vrefn vcm s1p s1n bs1p mgs_cdac_tri
XT2p vdd vss vrefp vrefn vcm s2p s2n bs2p mgs_cdac_tri
XT1n vdd vss vrefp vrefn vcm s1n s1p bs1n mgs_cdac_tri
XT2n vdd vss vrefp vrefn vcm s2n s2p bs2n mgs_cdac_tri

* -- top-plate reset to vcm: lvt transmission gates [O-r4] --
* size/switch.csv: lvt TG at 0.9 V is 17 kohm*um at ss_cold; w = 10 um -> 1.7 kohm against the
* ~1.7 pF top plate: tau = 2.9 ns, settled (>12 tau) in the 37.5 ns of tracking; wider would only
* add junction capacitance to Ctot. Both sides identical, so the turn-off charge is common mode.
* gate buffers (20 um of gate on each phase, ~30 fF): a tapered pair per phase, from vdd
XIr1 vdd vss rst_top r1 mgs_cdac_invw wn=0.84
XIr2 vdd vss r1 rstg mgs_cdac_invw wn=1.68
XIr3 vdd vss rstg rstb mgs_cdac_invw wn=1.68
XMrpn topp rstg vcm vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMrpp topp rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMrnn topn rstg vcm vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMrnp topn rstb vcm vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 ad=2.9 as=2.9 pd=20.6 ps=20.6
.ends mgs_cdac
