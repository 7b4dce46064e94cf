resamp_noise: residue amplifier noise referred to its input (the top plates), .noise estimate
* The amplifier in its amplifying state (amp = 1, rst = 0, trim code 8), driven differentially at
* the top plates by noiseless sources, writing a slot of mgs_efcaps itself: slot 0's write switches
* closed (chg0 = 1, clr = 0), slots 1 and 2 open, no share switch closed (controls as DC sources).
* The load is the slot's three Cef units a side with the junctions of their switches, and the
* write switches' own noise, as the netlist has them (review F-5; until then the deck typed
* 3 Cef = 198 Cu behind a noisy 1 kohm).
* The output noise is integrated from 100 kHz (below, the DC paths set the gain, not Cin/Cf) to
* 100 GHz, well past the closed-loop bandwidth, and divided by the closed-loop gain at 1 MHz:
*   vn_uv = sqrt(integral of the differential output noise) / G, in uV rms.
* The floating nodes (amplifier inputs, CMFB node, the open slots' Cef nodes) get DC paths through
* noiseless 100 Mohm resistors (R noisy=0) to the levels the switches hold them at; no
* `option klu` (it breaks .noise). Prints vn_uv, and g_noise (the gain used) and onoise_uv (the
* output total).
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vamp amp 0 {vdd}
Vrst rst 0 0
Vhi hi 0 {vdd}
Vin ind 0 dc 0 ac 1
Etp topp vcm ind 0 0.5
Etn topn vcm ind 0 -0.5
xr vdd 0 vcm topp topn outp outn rst amp hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 mgs_resamp
* the slot load: mgs_efcaps, slot 0 written (chg0 high), everything else open
xef vdd 0 vcm outp outn topp topn 0 hi 0 0 0 0 0 0 0 0 0 0 0 mgs_efcaps
* DC paths, noiseless
Exr xre 0 xr.vr 0 1
Rxp xr.xp xre 1e8 noisy=0
Rxn xr.xn xre 1e8 noisy=0
Bcm cma 0 v={v(xr.vbn) + 0.5*((v(outp)+v(outn))/2 - v(vcm))}
Rcm xr.cmc cma 1e8 noisy=0
* the open slots' Cef nodes (slots 1 and 2, three units a side) to vcm
Rq1p1 xef.xs1.xup1.q vcm 1e8 noisy=0
Rq1p2 xef.xs1.xup2.q vcm 1e8 noisy=0
Rq1p3 xef.xs1.xup3.q vcm 1e8 noisy=0
Rq1n1 xef.xs1.xun1.q vcm 1e8 noisy=0
Rq1n2 xef.xs1.xun2.q vcm 1e8 noisy=0
Rq1n3 xef.xs1.xun3.q vcm 1e8 noisy=0
Rq2p1 xef.xs2.xup1.q vcm 1e8 noisy=0
Rq2p2 xef.xs2.xup2.q vcm 1e8 noisy=0
Rq2p3 xef.xs2.xup3.q vcm 1e8 noisy=0
Rq2n1 xef.xs2.xun1.q vcm 1e8 noisy=0
Rq2n2 xef.xs2.xun2.q vcm 1e8 noisy=0
Rq2n3 xef.xs2.xun3.q vcm 1e8 noisy=0
.control
set num_threads=1
option gmin=1e-15
op
ac lin 1 1meg 1meg
let gcl = mag(v(outp) - v(outn))
set gclv = "$&gcl"
noise v(outp,outn) Vin dec 20 100k 100G
setplot noise2
let vn = 1e6 * onoise_total / $gclv
let on = 1e6 * onoise_total
echo "vn_uv = $&vn"
echo "g_noise = $gclv"
echo "onoise_uv = $&on"
.endc
.end
