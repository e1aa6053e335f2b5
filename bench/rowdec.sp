* rowdec: gelram_rowdec stepped through all 16 row addresses
*
* Slot i (20 ns, from 5 + 20 i ns): RA = i while WLEN is low; WLEN rises at +4 ns; sample 1 at
* +9 ns; RA changes to 15 - i (every bit flips) while WLEN is high at +10 ns; sample 2 at +16 ns;
* WLEN falls at +17 ns; sample 3 at +19.5 ns. Expected: at samples 1 and 2 only SEL<i> high and
* RA0L = bit 0 of i; at sample 3 every SEL low. A SEL counts as high above 0.9 VARY and as low
* below 0.1 VARY; anything else is an error. Loads: each SEL drives a gelram_wldrv input
* (10 fF, the HV NMOS gate of W 5 L 0.45, plus ~5 fF of wire) modelled as 15 fF.
* Prints decode_errors (0 expected) and t_sel_ns (WLEN 50% to SEL 50%, worst over rise and fall).
* A SEL that never crosses VARY/2 after WLEN's edge is a decode error (its delay measure fails, and
* the bench's may_fail in signoff/gelram.toml lists it), not a crash: a decoder slip must show as
* errors, so its planted fault fails the row instead of voiding the run.

VARY vary 0 {vdd}
VRA0 ra0 0 PWL(
+ 0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0 55n 0 55.1n {vdd} 75n {vdd} 75.1n 0 95n 0 95.1n {vdd}
+ 115n {vdd} 115.1n 0 135n 0 135.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd} 195n {vdd}
+ 195.1n 0 215n 0 215.1n {vdd} 235n {vdd} 235.1n 0 255n 0 255.1n {vdd} 275n {vdd} 275.1n 0
+ 295n 0 295.1n {vdd} 315n {vdd} 315.1n 0)
VRA1 ra1 0 PWL(
+ 0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 55n {vdd} 55.1n 0 65n 0 65.1n {vdd}
+ 75n {vdd} 75.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0 115n 0 115.1n {vdd} 135n {vdd}
+ 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 175n 0 175.1n {vdd} 185n {vdd} 185.1n 0
+ 195n 0 195.1n {vdd} 215n {vdd} 215.1n 0 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0 255n 0
+ 255.1n {vdd} 265n {vdd} 265.1n 0 275n 0 275.1n {vdd} 295n {vdd} 295.1n 0 305n 0 305.1n {vdd}
+ 315n {vdd} 315.1n 0)
VRA2 ra2 0 PWL(
+ 0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd}
+ 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 95n {vdd} 95.1n 0 105n 0 105.1n {vdd} 115n {vdd} 115.1n 0
+ 125n 0 125.1n {vdd} 135n {vdd} 135.1n 0 145n 0 145.1n {vdd} 155n {vdd} 155.1n 0 175n 0
+ 175.1n {vdd} 185n {vdd} 185.1n 0 195n 0 195.1n {vdd} 205n {vdd} 205.1n 0 215n 0 215.1n {vdd}
+ 225n {vdd} 225.1n 0 235n 0 235.1n {vdd} 255n {vdd} 255.1n 0 265n 0 265.1n {vdd} 275n {vdd}
+ 275.1n 0 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0)
VRA3 ra3 0 PWL(
+ 0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0 35n 0 35.1n {vdd} 45n {vdd} 45.1n 0 55n 0 55.1n {vdd}
+ 65n {vdd} 65.1n 0 75n 0 75.1n {vdd} 85n {vdd} 85.1n 0 95n 0 95.1n {vdd} 105n {vdd} 105.1n 0
+ 115n 0 115.1n {vdd} 125n {vdd} 125.1n 0 135n 0 135.1n {vdd} 145n {vdd} 145.1n 0 155n 0
+ 155.1n {vdd} 175n {vdd} 175.1n 0 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0 205n 0 205.1n {vdd}
+ 215n {vdd} 215.1n 0 225n 0 225.1n {vdd} 235n {vdd} 235.1n 0 245n 0 245.1n {vdd} 255n {vdd}
+ 255.1n 0 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 305n 0 305.1n {vdd} 315n {vdd} 315.1n 0)
VWLEN wlen 0 PWL(
+ 0 0 9n 0 9.1n {vdd} 22n {vdd} 22.1n 0 29n 0 29.1n {vdd} 42n {vdd} 42.1n 0 49n 0 49.1n {vdd}
+ 62n {vdd} 62.1n 0 69n 0 69.1n {vdd} 82n {vdd} 82.1n 0 89n 0 89.1n {vdd} 102n {vdd} 102.1n 0
+ 109n 0 109.1n {vdd} 122n {vdd} 122.1n 0 129n 0 129.1n {vdd} 142n {vdd} 142.1n 0 149n 0
+ 149.1n {vdd} 162n {vdd} 162.1n 0 169n 0 169.1n {vdd} 182n {vdd} 182.1n 0 189n 0 189.1n {vdd}
+ 202n {vdd} 202.1n 0 209n 0 209.1n {vdd} 222n {vdd} 222.1n 0 229n 0 229.1n {vdd} 242n {vdd}
+ 242.1n 0 249n 0 249.1n {vdd} 262n {vdd} 262.1n 0 269n 0 269.1n {vdd} 282n {vdd} 282.1n 0
+ 289n 0 289.1n {vdd} 302n {vdd} 302.1n 0 309n 0 309.1n {vdd} 322n {vdd} 322.1n 0)

Xdec ra0 ra1 ra2 ra3 wlen sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 ra0l vary 0 gelram_rowdec
CL0 sel0 0 15f
CL1 sel1 0 15f
CL2 sel2 0 15f
CL3 sel3 0 15f
CL4 sel4 0 15f
CL5 sel5 0 15f
CL6 sel6 0 15f
CL7 sel7 0 15f
CL8 sel8 0 15f
CL9 sel9 0 15f
CL10 sel10 0 15f
CL11 sel11 0 15f
CL12 sel12 0 15f
CL13 sel13 0 15f
CL14 sel14 0 15f
CL15 sel15 0 15f
CRA0L ra0l 0 10f

.option method=gear reltol=1e-4
.save v(vary) v(wlen) v(ra0l) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10) v(sel11) v(sel12) v(sel13) v(sel14) v(sel15)

.control
tran 10p 330n 0 50p
let vd = v(vary)[0]
let vh = vd/2
let errs = 0
let nmeas = 0
let tw = 0
let slot = 0
repeat 16
  let t1 = (5 + 20*slot + 9)*1e-9
  let t2 = (5 + 20*slot + 16)*1e-9
  let t3 = (5 + 20*slot + 19.5)*1e-9
  let sb = slot
  let b0 = sb - 2*floor(sb/2)
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let want = 0
    if $n = slot
      let want = 1
    end
    let vv = -1e30
    meas tran vv FIND v(sel$n) AT=$&t1
    if vv < -1e29
      echo "rowdec: measure failed"
      quit 1
    end
    if want = 1
      if vv < 0.9*vd
        let errs = errs + 1
      end
    else
      if vv > 0.1*vd
        let errs = errs + 1
      end
    end
    let vv = -1e30
    meas tran vv FIND v(sel$n) AT=$&t2
    if vv < -1e29
      echo "rowdec: measure failed"
      quit 1
    end
    if want = 1
      if vv < 0.9*vd
        let errs = errs + 1
      end
    else
      if vv > 0.1*vd
        let errs = errs + 1
      end
    end
    let vv = -1e30
    meas tran vv FIND v(sel$n) AT=$&t3
    if vv < -1e29
      echo "rowdec: measure failed"
      quit 1
    end
    if vv > 0.1*vd
      let errs = errs + 1
    end
    let nmeas = nmeas + 3
  end
  let vr = -1e30
  meas tran vr FIND v(ra0l) AT=$&t2
  if vr < -1e29
    echo "rowdec: measure failed"
    quit 1
  end
  if b0 = 1
    if vr < 0.9*vd
      let errs = errs + 1
    end
  else
    if vr > 0.1*vd
      let errs = errs + 1
    end
  end
  let kk = slot + 1
  let td = -1e30
  meas tran td TRIG v(wlen) VAL=$&vh RISE=$&kk TARG v(sel$&slot) VAL=$&vh RISE=1
  if td < -1e29
    echo "rowdec: SEL$&slot never rose"
    let errs = errs + 1
  else
    let tw = (td + tw + abs(td - tw))/2
  end
  let td = -1e30
  meas tran td TRIG v(wlen) VAL=$&vh FALL=$&kk TARG v(sel$&slot) VAL=$&vh FALL=1
  if td < -1e29
    echo "rowdec: SEL$&slot never fell"
    let errs = errs + 1
  else
    let tw = (td + tw + abs(td - tw))/2
  end
  let slot = slot + 1
end
let decode_errors = errs
let decode_checks = nmeas
let t_sel_ns = tw*1e9
echo "decode_checks = $&decode_checks"
echo "decode_errors = $&decode_errors"
echo "t_sel_ns = $&t_sel_ns"
.endc
.end
