GELRAM design review record
===========================

Cases found by reviewing the plan that held for it, in the project's own words. Each entry says
what went wrong in the plan, what the design does now, and which row of signoff/gelram.toml keeps
it shown at every sign-off corner. The figures of each row and the run that made them are in the
project's review table, section "Second review (issue 4)".

Second review (issue 4)
-----------------------

Case 1: the wordline could rise before EQV had fallen
   In the plan the order at ACT was open-loop: gelram_ctrl sensed only the replica wordline, and
   EQV, driven by a wordline driver whose output falls on a weak PMOS, is slowest to fall at VPP
   3.0 V, a supply pair no sign-off corner had. gelram_ctrl now takes EQV as an input through an
   HV-gated detector like the one on RWL, and sets WLEN only once it sees EQV low. Row
   ``eq_first`` (pattern.eq_lead_ns at least 0: over every activate, EQV below 10% of VPP before
   the wordline passes 10%).

Case 2: the signal was sampled at a typed SEN time
   In the plan the share bench held one column, its wire and one wordline driver, so the moment
   "just before SEN" was a number in the deck, and a faster ctrl would have cut the real signal
   without moving the figure. The share bench now runs the whole bank, with ctrl, the replica
   wordline and the EQV driver, and takes the signal when ctrl's own SEN crosses VARY/2. Row
   ``signal`` (share.signal_mv at least 120 mV).

Case 3: a reset during an activate lost the open row
   In the plan RST_N dropped ROWEN at once and ctrl precharged a row whose cells had shared their
   charge but were not yet restored. gelram_ctrl now holds WLEN, once risen, until the activate has
   sensed and restored (SEN plus a restore delay), whatever ROWEN does, and gelram_rowdec latches
   the row address while WLEN is high. The wlsense bench issues a second ACT with RST_N falling
   6 ns after its edge. Rows ``reset_keeps_row`` (wlsense.reset_cells_wrong_side at most 0) and
   ``reset_during_activate`` (wlsense.reset_wl_hold_ns at least 0).
