comp: mgs_comp decision time at 3 mV differential and energy per decision
* Two clock cycles (6.25 ns, high 3.125 ns, 50 ps edges): inp - inn = +3 mV in the first,
* -3 mV in the second; the inputs change while clk is low. Decision time: clk rising through
* vdd/2 to the rising output through vdd/2. Energy: charge from vdd over both whole cycles.
* Prints delay_ns (the larger), delay_p_ns, delay_n_ns, energy_fj. A wrong decision, an output
* that does not return to zero, or a failed measure prints no figure and names the fault.

Vdd vdd 0 {vdd}
Vss vss 0 0
* clock: first rise 1.0 ns (mid-edge 1.025 ns), second 7.25 ns (7.275 ns)
Vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 3.075n 6.25n)
* inputs at vcm +- 1.5 mV, swapped at 5.6 ns (clk low from 4.15 to 7.25 ns)
Vinp inp 0 PWL(0 {vcm+1.5m} 5.6n {vcm+1.5m} 5.65n {vcm-1.5m})
Vinn inn 0 PWL(0 {vcm-1.5m} 5.6n {vcm-1.5m} 5.65n {vcm+1.5m})

Xdut vdd vss inp inn clk outp outn mgs_comp
* the controller's input and its wiring
Clp outp 0 10f
Cln outn 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) i(Vdd)
* 2.5 ps ceiling: delays agree within 0.1 ps from 1 to 5 ps; a 2 ps ceiling aborts at the
* 7.25 ns clock edge (timestep too small, docs/notes.md)
tran 1p 13.5n 0 2.5p
let vh = v(vdd)[0]/2
let vdc = v(vdd)[0]
* a failed meas keeps the value it had: start every result at a value that fails its check
let tdp_s = -1
let tdn_s = -1
let wrong_n = 1e3
let wrong_p = 1e3
let rz_1 = 1e3
let rz_2 = 1e3
let rz_3 = 1e3
let rz_4 = 1e3
let qvdd = 1
* decision times, each from its own cycle
meas tran tdp_s trig v(clk) val=$&vh rise=1 targ v(outp) val=$&vh rise=1 > /dev/null
meas tran tdn_s trig v(clk) val=$&vh rise=2 targ v(outn) val=$&vh td=5n rise=1 > /dev/null
* the other output must stay low in each cycle, and both must be low while clk is low
meas tran wrong_n max v(outn) from=0.9n to=4.5n > /dev/null
meas tran wrong_p max v(outp) from=7.1n to=10.8n > /dev/null
meas tran rz_1 max v(outp) from=5.2n to=7.2n > /dev/null
meas tran rz_2 max v(outn) from=5.2n to=7.2n > /dev/null
meas tran rz_3 max v(outp) from=11.6n to=13.45n > /dev/null
meas tran rz_4 max v(outn) from=11.6n to=13.45n > /dev/null
* charge from vdd over the two whole cycles (1.0 to 13.5 ns)
meas tran qvdd integ i(Vdd) from=1n to=13.5n > /dev/null
let ok = 1
if tdp_s <= 0 or tdn_s <= 0 or qvdd >= 0
  echo "comp: FAULT a decision time or the supply charge was not measured"
  let ok = 0
end
if wrong_n > vh
  echo "comp: FAULT outn rose in the outp cycle"
  let ok = 0
end
if wrong_p > vh
  echo "comp: FAULT outp rose in the outn cycle"
  let ok = 0
end
let rzlim = 0.1*vdc
if rz_1 > rzlim or rz_2 > rzlim or rz_3 > rzlim or rz_4 > rzlim
  echo "comp: FAULT an output was not low while clk was low"
  let ok = 0
end
if ok > 0
  let dp = tdp_s*1e9
  let dn = tdn_s*1e9
  let dmax = dp
  if dn > dp
    let dmax = dn
  end
  let efj = -qvdd*vdc/2*1e15
  echo "delay_p_ns = $&dp"
  echo "delay_n_ns = $&dn"
  echo "delay_ns = $&dmax"
  echo "energy_fj = $&efj"
end
.endc
.end
