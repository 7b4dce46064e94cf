comp_offset: mgs_comp input-referred offset by bisection on the differential input
* Review F-1 (a mismatch row). One decision a run: clk low (reset) until 1.0 ns, then high for
* 3.075 ns (as bench comp); the inputs sit at vcm +- vd/2 from the start; 10 fF on each output.
* The decision is read at 4.0 ns: outp high = "inp above inn". Each trial is a new transient from
* the reset state (alterparam + reset: a sample keeps its mismatch draw), so no decision carries
* over to the next.
* Bisection on vd over -100 .. +100 mV, 14 steps (12 uV): the ends must decide one each way, or
* the deck prints no figure. vos_mv is the vd at which the decision flips (the offset, signed:
* positive when inp must sit above inn). A trial with neither output high at 4.0 ns (unresolved,
* only within a step of the threshold) counts as "inp below inn".
* Prints vos_mv and unresolved (the number of trials left unresolved).
* A measure that fails leaves its sentinel -1; an output at rest reads a few nV either side of
* 0 V (-4.4 nV at ss_cold), so the test is against -0.5 V, not 0.

.param vd=0
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 1n 50p 50p 3.075n 6.25n)
Vinp inp 0 {vcm+vd/2}
Vinn inn 0 {vcm-vd/2}
Xdut vdd 0 inp inn clk outp outn mgs_comp
Clp outp 0 10f
Cln outn 0 10f

.control
set num_threads=1
save v(outp) v(outn) v(vdd)
set nunres = 0
set ok = 1
* the two ends
foreach vend -0.1 0.1
  alterparam vd = $vend
  reset
  tran 1p 4.1n 0 2.5p
  let vpo = -1
  let vno = -1
  meas tran vpo find v(outp) at=4.0n > /dev/null
  meas tran vno find v(outn) at=4.0n > /dev/null
  let vh = v(vdd)[0]/2
  if vpo < -0.5 or vno < -0.5
    echo "comp_offset: FAULT an output was not measured at vd = $vend"
    set ok = 0
  end
  if $vend > 0
    if vpo < vh or vno > vh
      echo "comp_offset: FAULT no 'inp above inn' decision at vd = +100 mV"
      set ok = 0
    end
  else
    if vno < vh or vpo > vh
      echo "comp_offset: FAULT no 'inn above inp' decision at vd = -100 mV"
      set ok = 0
    end
  end
  destroy all
end
if $ok > 0
  set lo = -0.1
  set hi = 0.1
  repeat 14
    let mid = ($lo + $hi)/2
    set midv = "$&mid"
    alterparam vd = $midv
    reset
    tran 1p 4.1n 0 2.5p
    let vpo = -1
    let vno = -1
    meas tran vpo find v(outp) at=4.0n > /dev/null
    meas tran vno find v(outn) at=4.0n > /dev/null
    let vh = v(vdd)[0]/2
    if vpo < -0.5 or vno < -0.5
      echo "comp_offset: FAULT an output was not measured at vd = $midv"
      set ok = 0
    end
    if vpo > vh
      set hi = $midv
    else
      set lo = $midv
      if vno < vh
        let nu = $nunres + 1
        set nunres = "$&nu"
      end
    end
    destroy all
  end
end
if $ok > 0
  let vos = 1000*($lo + $hi)/2
  echo "vos_mv = $&vos"
  echo "unresolved = $nunres"
end
.endc
.end
