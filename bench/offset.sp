* offset: input offset of one gelram_sa on its real column, driven by a gelram_sadrv that also drives 15 more
* The device under test is one whole gelram_column, the drawn column's extraction (its 16 cells with every
* wordline low, equalizer, latch and column switches with CSL low), so BL and BLB carry the cells'
* junctions, the equalizer, the switches and the drawn wire. The other 15 columns on SAN/SAP are one
* more latch and equalizer at m=15 on m-scaled line capacitors (a load needs no matching; m copies share
* one draw); their lines get a large fixed split so they fire as sensing columns do.
* Sequence: EQ (VARY) equalizes everything to VBLEQ; EQ falls; a differential step goes onto BL and BLB;
* EQS (the SAN/SAP equalizers' gate) falls, SEN rises and SEP_N falls 0.3 ns later (gelram_ctrl's
* order and spacing); BL - BLB is read after the latch settles.
* The step's size is the DC source VDV, changed with alter (design review R13: a run keeps its mismatch; no
* alterparam); the search bisects it between -40 and +41 mV. The figure is BL - BLB just before SEN (the
* same instant as share.signal_mv) at the flip, so it holds the latch's offset and any imbalance the
* equalizer leaves on release.
* Prints offset_mv (positive when BL must be above BLB for the latch to read BL high), one mismatch
* sample a run. Prints nothing if any step leaves the latch unresolved or the flip lies outside that window.
.include spice/gelram_column.sp
* (its file .includes the schematics of gelram_sa and gelram_eq, which the load columns below use alone;
* signoff puts the drawn column's extraction in place of its subcircuit)
VARY vary 0 {vdd}
VPP vpp 0 {vpp}
VBLEQ vbleq 0 {vdd/2}
* EQ: VARY while equalizing, falls in 0.3 ns (ctrl's EQ driver into the 16 columns) at 1 ns; EQS
* falls at 2 ns, between the step and SEN, as ctrl's EQS falls midway through the sense delay
VEQ eqd 0 PWL(0 {vdd} 1n {vdd} 1.3n 0)
* EQB, EQ's complement (revision 3): rises as EQ falls
VEQB eqbd 0 PWL(0 0 1n 0 1.3n {vdd})
VEQS eqs 0 PWL(0 {vdd} 2n {vdd} 2.1n 0)
* SEN rises at 2.5 ns; SEP_N falls 0.3 ns later, as gelram_ctrl spaces them; 100 ps edges of its buffers
VSEN sen 0 PWL(0 0 2.5n 0 2.6n {vdd})
VSEP sep_n 0 PWL(0 {vdd} 2.8n {vdd} 2.9n 0)
* the step: VDV (volts of intended split) scales a 0.45 ns unit pulse of current, +half into BL and
* -half out of BLB, so the lines carry no extra capacitance; 45 fF is a line's estimated
* differential load (the split comes out ~1.23x VDV at tt; the figure is the measured split, not VDV)
VDV dv 0 DC 0
VPW pw 0 PULSE(0 1 1.5n 50p 50p 0.45n 100n)
BSTP 0 bl I = 0.5 * v(dv) * 45f / 0.5n * v(pw)
BSTN blb 0 I = 0.5 * v(dv) * 45f / 0.5n * v(pw)
* device under test: LIO/LIOB held at VARY as the io block's precharge leaves them, CSL low
XDUT bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 eqd eqbd vbleq san sap 0 vary vary 0 gelram_column
* the other 15 columns on the same SAN/SAP: their latches and equalizers at m=15 (ngspice cannot put m on
* gelram_column: the kit's cap_cmim takes no m), their lines' other load as capacitors at 15x one column's
* estimate (stage 1, kept for the load columns, which need no matching): wire 13 fF + 8 cell drains ~2.5 fF
* + eq and switch drains ~2 fF = 18 fF to ground and 2 fF BL-BLB (the drawn column's extracted wire is
* 11.6 fF a line); 50 fC pushed into each line (opposite signs) splits them the same way every run
XLSA lbl lblb san sap 0 gelram_sa m=15
XLEQ lbl lblb eqd eqbd vbleq 0 gelram_eq m=15
CLB lbl 0 270f
CLBB lblb 0 270f
CLBX lbl lblb 30f
ILDP 0 lbl PULSE(0 101u 1.5n 50p 50p 0.45n 100n)
ILDN lblb 0 PULSE(0 101u 1.5n 50p 50p 0.45n 100n)
* the shared drivers and their equalizers
XDRV sen sep_n eqs san sap vbleq vary 0 gelram_sadrv
* BL - BLB as a node, for the measures
EDIF dif 0 bl blb 1
* rshunt lets the operating point solve the cells' isolated storage nodes; 1e14 still failed it at 85 C
* (fast, fs), 1e12 solves it: 0.7 pA a line at VBLEQ, equal on both, 15 uV of common drift before SEN
.options method=gear reltol=1e-4 rshunt=1e12
.save v(vary) v(dif) v(bl) v(blb) v(lbl) v(lblb) v(san) v(sap)
.control
* one step: alter the source, simulate, read the split just before SEN and the decision at 12 ns, 9 ns
* after SEP_N. The latch regenerates one decade of input in ~1.05 ns at slow (0.7 ns at tt): a 1 uV
* step is past VARY/2 by 11 ns at slow, so a step of the search that lands next to the flip still
* decides. The ends must restore to 90% of VARY, every step of the search must pass VARY/2.
set lo = -0.04
set hi = 0.041
set ok = 1
* the window is -40 .. +41 mV so that no step of the search is exactly zero (81 is odd): a latch with no
* mismatch would sit metastable there. Both ends first: -40 mV must read BL low, +41 mV BL high
foreach x $lo $hi
  alter vdv dc = $x
  tran 50p 12n
  let vd = -1
  let sin = 99
  let dout = 0
  meas tran vd find v(vary) at=0.5n
  meas tran sin find v(dif) at=2.45n
  meas tran dout find v(dif) at=12n
  if vd < 0.5
    echo "offset: a measure failed"
    set ok = 0
  end
  if abs(sin) > 1
    echo "offset: a measure failed"
    set ok = 0
  end
  if abs(dout) < 0.9 * vd
    echo "offset: unresolved at step $x V (BL - BLB = $&dout V at 12 ns)"
    set ok = 0
  end
  if $x < 0
    set slo = "$&sin"
    if dout > 0
      echo "offset: -40 mV step still reads BL high, flip outside the window"
      set ok = 0
    end
  else
    set shi = "$&sin"
    if dout < 0
      echo "offset: +41 mV step still reads BL low, flip outside the window"
      set ok = 0
    end
  end
end
* bisect: 9 halvings of 81 mV leave 0.16 mV, 2% of the 8 mV sigma
* (counters and steps live in shell variables: each tran makes a new current plot)
repeat 9
  if $ok = 0
    break
  end
  let x = ($lo + $hi) / 2
  set x = "$&x"
  alter vdv dc = $x
  tran 50p 12n
  let vd = -1
  let sin = 99
  let dout = 0
  meas tran vd find v(vary) at=0.5n
  meas tran sin find v(dif) at=2.45n
  meas tran dout find v(dif) at=12n
  if vd < 0.5
    echo "offset: a measure failed"
    set ok = 0
  end
  if abs(sin) > 1
    echo "offset: a measure failed"
    set ok = 0
  end
  if abs(dout) < 0.5 * vd
    echo "offset: unresolved at step $x V (BL - BLB = $&dout V at 12 ns)"
    set ok = 0
  end
  if dout > 0
    set hi = $x
    set shi = "$&sin"
  else
    set lo = $x
    set slo = "$&sin"
  end
end
if $ok = 1
  let offset_mv = ($slo + $shi) / 2 * 1000
  echo "offset: step window $lo .. $hi V, split at SEN $slo .. $shi V"
  echo "offset_mv = $&offset_mv"
end
rusage time
.endc
.end
