// Self-checking testbench for mode_logic
`timescale 1ns / 1ps

module mode_logic_tb;

  // both pins at their power-on level from time zero
  logic en = 1'b0;
  logic test_en = 1'b0;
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

  // all eight outputs, true and complement, in port order
  function automatic logic [7:0] expand(input logic [3:0] want);
    return {want[3], ~want[3], want[2], ~want[2], want[1], ~want[1], want[0], ~want[0]};
  endfunction

  task automatic check(input string mode);
    logic [7:0] outputs;
    logic [3:0] want;
    outputs = {bias_en, bias_en_b, det_en, det_en_b, sel_det, sel_det_b, sel_mon, sel_mon_b};
    want = expected(en, test_en);
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %s: unknown output %b", mode, outputs);
    end else if (outputs !== expand(want)) begin
      failures++;
      $display("FAIL %s: outputs %b, expected BIAS_EN DET_EN SEL_DET SEL_MON %b",
               mode, outputs, want);
    end else begin
      $display("pass %s: outputs %b", mode, outputs);
    end
  endtask

  // each output on its own, so that a floating one is named
  task automatic check_reset();
    string output_names[8] = '{"BIAS_EN", "BIAS_EN_B", "DET_EN", "DET_EN_B",
                               "SEL_DET", "SEL_DET_B", "SEL_MON", "SEL_MON_B"};
    logic [7:0] outputs;
    logic [7:0] want;
    outputs = {bias_en, bias_en_b, det_en, det_en_b, sel_det, sel_det_b, sel_mon, sel_mon_b};
    want = expand(expected(1'b0, 1'b0));
    for (int index = 0; index < 8; index++) begin
      if (outputs[7 - index] === 1'bz) begin
        failures++;
        $display("FAIL reset: %s floating", output_names[index]);
      end else if (outputs[7 - index] === 1'bx) begin
        failures++;
        $display("FAIL reset: %s unknown", output_names[index]);
      end else if (outputs[7 - index] !== want[7 - index]) begin
        failures++;
        $display("FAIL reset: %s is %b, expected %b", output_names[index],
                 outputs[7 - index], want[7 - index]);
      end
    end
    $display("%s reset: outputs %b", outputs === want ? "pass" : "FAIL", outputs);
  endtask

  task automatic apply(input logic en_pin, input logic test_pin, input string mode);
    en = en_pin;
    test_en = test_pin;
    #10;
    check(mode);
  endtask

  initial begin
    // reset, with the pins untouched since time zero
    #20;
    check_reset();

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
