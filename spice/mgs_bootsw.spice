* mgs_bootsw: bootstrapped gate driver for the CDAC's bottom-plate sampling switches.
* Ports: vdd vss ck vin vg
*   ck = 1 (smp, tracking): vg = vin + vdd*Cb/(Cb + Cpar), so every sampling nfet that vg drives
*   keeps a constant Vgs whatever the input (architecture, section 4). ck = 0: vg = vss.
* One instance per side: vin is vinp or vinn, vg drives that side's nine per-bit sampling nfets
* (about 10 um of gate in all, ~25 fF with overlap), so Cb ~ 10x the load keeps the boost at ~90%.
* The boosted nodes (nt, vg) reach vin + vdd (up to 3.2 V): every device sees at most about vdd
* across any two terminals (Moff has the cascode Mcas, the pmos bodies sit on nt).
.subckt mgs_bootsw vdd vss ck vin vg
* clock inverter: ckb for the off-phase devices (size/inverter.csv, minimum size, FO4 ~50 ps)
XMi1n ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.23 as=0.23 pd=2.2 ps=2.2
XMi1p ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.45 as=0.45 pd=3.9 ps=3.9
* boost capacitor Cb: one 10 x 10 um MIM (~206 fF nominal), about 8x the gate load plus the
* parasitics of nt/nb; not part of any ratio of the loop, so it need not be made of units
XCb nt nb sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* off phase: nt charged to vdd through Mchg (pmos, gate = vg = 0 then, body on nt), nb to vss
XMchg nt vg vdd nt sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
XMbot nb ckb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
* on phase: nb follows vin through Min (itself bootstrapped by vg); Mtop passes nt to vg.
* Min W=2: its Ron (size/switch.csv, ~0.9 kohm*um at Vgs = vdd) times (Cb + Cnb) ~ 0.1 ns.
XMin nb vg vin vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
XMtop vg np nt nt sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
* Mtop's gate np: pulled to nb (= vin) by Mpn while ck = 1, so Vgs(Mtop) = -vdd at any input;
* held at nt by Mpp while vg is low (off). Mpp is weak (L = 0.5) so Mpn wins at turn-on; Mpp's
* gate is vg, which turns it off once the boost is up (gate = ck would leave it half on for
* inputs above |Vtp|).
XMpn np ck nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.27 as=0.27 pd=2.5 ps=2.5
XMpp np vg nt nt sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
* off phase: vg discharged to vss through Moff, with the cascode Mcas (gate at vdd) so that
* neither sees the 3.2 V of the boosted gate across it
XMoff vm ckb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
XMcas vg vdd vm vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.54 as=0.54 pd=4.5 ps=4.5
.ends mgs_bootsw
