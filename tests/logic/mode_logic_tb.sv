// Self-checking testbench for mode_logic
// mode_logic holds no state, so in place of a reset test every unknown
// output counts as a failure.
`timescale 1ns / 1ps

module mode_logic_tb;

  logic en, test_en;
  logic bias_en, bias_en_b, det_en, det_en_b;
  logic sel_det, sel_det_b, sel_mon, sel_mon_b;
  int failures = 0;
  string names[4] = '{"off", "bias monitor", "normal", "gain test"};

  mode_logic dut (
    .EN(en), .TEST_EN(test_en),
    .BIAS_EN(bias_en), .BIAS_EN_B(bias_en_b),
    .DET_EN(det_en), .DET_EN_B(det_en_b),
    .SEL_DET(sel_det), .SEL_DET_B(sel_det_b),
    .SEL_MON(sel_mon), .SEL_MON_B(sel_mon_b)
  );

  // expected {BIAS_EN, DET_EN, SEL_DET, SEL_MON} for each mode
  function automatic logic [3:0] expected(input logic en_pin, input logic test_pin);
    case ({en_pin, test_pin})
      2'b00:   return 4'b0000;  // off
      2'b10:   return 4'b1000;  // normal
      2'b11:   return 4'b1110;  // gain test
      default: return 4'b1001;  // bias monitor
    endcase
  endfunction

  task automatic check(input string mode);
    logic [7:0] outputs;
    logic [3:0] want;
    outputs = {bias_en, bias_en_b, det_en, det_en_b, sel_det, sel_det_b, sel_mon, sel_mon_b};
    want = expected(en, test_en);
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %s: unknown output %b", mode, outputs);
    end else if (outputs !== {want[3], ~want[3], want[2], ~want[2],
                               want[1], ~want[1], want[0], ~want[0]}) begin
      failures++;
      $display("FAIL %s: outputs %b, expected BIAS_EN DET_EN SEL_DET SEL_MON %b",
               mode, outputs, want);
    end else begin
      $display("pass %s: outputs %b", mode, outputs);
    end
  endtask

  task automatic apply(input logic en_pin, input logic test_pin, input string mode);
    en = en_pin;
    test_en = test_pin;
    #10;
    check(mode);
  endtask

  initial begin
    // each mode from reset
    apply(0, 0, "off");
    apply(1, 0, "normal");
    apply(1, 1, "gain test");
    apply(0, 1, "bias monitor");

    // every transition, modes indexed by {EN, TEST_EN}
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++)
        if (from != to) begin
          apply(from[1], from[0], names[from]);
          apply(to[1], to[0], {names[from], " to ", names[to]});
        end

    // the count is the result, read by the logic_bench row
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
