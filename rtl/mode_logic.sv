// mode_logic decodes the EN and TEST_EN pins into one enable per function.
// Bias and core run when either pin is high, the detector and its ATEST gate
// when both are high, and the IBIAS_MON gate when TEST_EN is high without EN.
// BAND low closes both capacitor banks for L2 in every mode, and BAND high
// opens them for L1. Every output, true and complement, has a gate of its own,
// so each switch and each side of a transmission gate sees its own driver.

module mode_logic (
  input  logic EN,
  input  logic TEST_EN,
  input  logic BAND,
  output logic BIAS_EN,
  output logic BIAS_EN_B,
  output logic DET_EN,
  output logic DET_EN_B,
  output logic SEL_DET,
  output logic SEL_DET_B,
  output logic SEL_MON,
  output logic SEL_MON_B,
  output logic BANK_IN,
  output logic BANK_TAIL
);

  // Truth tables are indexed by {EN, TEST_EN}: 0 off, 1 bias monitor,
  // 2 normal, 3 gain test.
  localparam logic [3:0] BIAS_ON   = 4'b1110;
  localparam logic [3:0] DETECT_ON = 4'b1000;
  localparam logic [3:0] MONITOR   = 4'b0010;

  // bias and core
  mode_gate #(.TABLE(BIAS_ON))    bias_en_gate   (.en(EN), .test_en(TEST_EN), .out(BIAS_EN));
  mode_gate #(.TABLE(~BIAS_ON))   bias_en_b_gate (.en(EN), .test_en(TEST_EN), .out(BIAS_EN_B));

  // detector
  mode_gate #(.TABLE(DETECT_ON))  det_en_gate    (.en(EN), .test_en(TEST_EN), .out(DET_EN));
  mode_gate #(.TABLE(~DETECT_ON)) det_en_b_gate  (.en(EN), .test_en(TEST_EN), .out(DET_EN_B));

  // DET_OUT to ATEST
  mode_gate #(.TABLE(DETECT_ON))  sel_det_gate   (.en(EN), .test_en(TEST_EN), .out(SEL_DET));
  mode_gate #(.TABLE(~DETECT_ON)) sel_det_b_gate (.en(EN), .test_en(TEST_EN), .out(SEL_DET_B));

  // IBIAS_MON to ATEST
  mode_gate #(.TABLE(MONITOR))    sel_mon_gate   (.en(EN), .test_en(TEST_EN), .out(SEL_MON));
  mode_gate #(.TABLE(~MONITOR))   sel_mon_b_gate (.en(EN), .test_en(TEST_EN), .out(SEL_MON_B));

  // capacitor banks, one switch gate each
  band_gate bank_in_gate   (.band(BAND), .out(BANK_IN));
  band_gate bank_tail_gate (.band(BAND), .out(BANK_TAIL));

endmodule

// One output gate. The hierarchy is kept through mapping so that outputs of
// equal function, such as DET_EN and SEL_DET, keep separate cells.
(* keep_hierarchy *)
module mode_gate #(
  parameter logic [3:0] TABLE = 4'b0000
) (
  input  logic en,
  input  logic test_en,
  output logic out
);

  assign out = TABLE[{en, test_en}];

endmodule

// One bank's switch drive, high for L2.
(* keep_hierarchy *)
module band_gate (
  input  logic band,
  output logic out
);

  assign out = ~band;

endmodule
