// seq_dut.svh: the sequencer under test, `included by bench/seq_tb.sv and bench/seqreset_tb.sv
// (which declare its nets): the RTL, or with GATES defined the routed netlist (make seq:
// build/seq/gelram_seq.v, the flow's final Verilog, whose module has the RTL's name and vector
// ports), compiled in place of the RTL
gelram_seq dut (
  .CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(RD), .WR(WR), .PRE(PRE), .REF(REF), .RA(RA), .CA(CA),
  .DIN(DIN), .DR(DR), .DOUT(DOUT), .REFUSED(REFUSED), .IDLE(IDLE), .BRA(BRA), .ROWEN(ROWEN),
  .CSL(CSL), .LPRE_N(LPRE_N), .WE(WE), .DW(DW));
