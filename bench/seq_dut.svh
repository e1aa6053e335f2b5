// seq_dut.svh: the sequencer under test, `included by bench/seq_tb.sv and bench/seqreset_tb.sv
// (which declare its nets): the RTL, or with GATES defined the synthesized netlist (make logic)
// behind vector ports (bench/gelram_seq_gates.sv)
`ifdef GATES
  gelram_seq_gates dut (
`else
  gelram_seq dut (
`endif
    .CLK(CLK), .RST_N(RST_N), .ACT(ACT), .RD(RD), .WR(WR), .PRE(PRE), .REF(REF), .RA(RA), .CA(CA),
    .DIN(DIN), .DR(DR), .DOUT(DOUT), .REFUSED(REFUSED), .IDLE(IDLE), .BRA(BRA), .ROWEN(ROWEN),
    .CSL(CSL), .LPRE_N(LPRE_N), .WE(WE), .DW(DW));
