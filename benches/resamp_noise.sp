resamp_noise: residue amplifier noise referred to its input (the top plates), .noise estimate
* The amplifier in its amplifying state (amp = 1, rst = 0, trim code 8), driven differentially at
* the top plates by noiseless sources, writing a slot: 3 Cef (198 Cu) per side behind the write
* switch (1 kohm, a noisy resistor: the lvt transmission gate of spice/mgs_efcaps.spice at tt).
* The output noise is integrated from 100 kHz (below, the DC paths set the gain, not Cin/Cf) to
* 100 GHz, well past the closed-loop bandwidth, and divided by the closed-loop gain at 1 MHz:
*   vn_uv = sqrt(integral of the differential output noise) / G, in uV rms.
* The floating nodes (amplifier inputs, CMFB node) get DC paths through noiseless 100 Mohm
* resistors (R noisy=0) to the levels the switches hold them at; no `option klu` (it breaks
* .noise). Prints vn_uv, and g_noise (the gain used) and onoise_uv (the output total).
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vamp amp 0 {vdd}
Vrst rst 0 0
Vhi hi 0 {vdd}
Vin ind 0 dc 0 ac 1
Etp topp vcm ind 0 0.5
Etn topn vcm ind 0 -0.5
xr vdd 0 vcm topp topn outp outn rst amp hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 mgs_resamp
Rsp outp slp 1k
Rsn outn sln 1k
xclp slp vcm sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=198
xcln sln vcm sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=198
* DC paths, noiseless
Exr xre 0 xr.vr 0 1
Rxp xr.xp xre 1e8 noisy=0
Rxn xr.xn xre 1e8 noisy=0
Bcm cma 0 v={v(xr.vbn) + 0.5*((v(outp)+v(outn))/2 - v(vcm))}
Rcm xr.cmc cma 1e8 noisy=0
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
