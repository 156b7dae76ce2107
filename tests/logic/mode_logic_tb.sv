// Self-checking testbench for mode_logic
`timescale 1ns / 1ps

module mode_logic_tb;

  // every pin at its power-on level from time zero
  logic en = 1'b0;
  logic test_en = 1'b0;
  logic band = 1'b0;
  logic bias_en, bias_en_b, det_en, det_en_b;
  logic sel_det, sel_det_b, sel_mon, sel_mon_b;
  logic bank_in, bank_tail;
  int failures = 0;
  string names[4] = '{"off", "bias monitor", "normal", "gain test"};
  string bands[2] = '{"L2", "L1"};

  mode_logic dut (
    .EN(en), .TEST_EN(test_en), .BAND(band),
    .BIAS_EN(bias_en), .BIAS_EN_B(bias_en_b),
    .DET_EN(det_en), .DET_EN_B(det_en_b),
    .SEL_DET(sel_det), .SEL_DET_B(sel_det_b),
    .SEL_MON(sel_mon), .SEL_MON_B(sel_mon_b),
    .BANK_IN(bank_in), .BANK_TAIL(bank_tail)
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

  // all ten outputs in port order, both banks closed for L2
  function automatic logic [9:0] expand(input logic [3:0] want, input logic band_pin);
    return {want[3], ~want[3], want[2], ~want[2], want[1], ~want[1], want[0], ~want[0],
            ~band_pin, ~band_pin};
  endfunction

  function automatic logic [9:0] outputs_now();
    return {bias_en, bias_en_b, det_en, det_en_b, sel_det, sel_det_b, sel_mon, sel_mon_b,
            bank_in, bank_tail};
  endfunction

  task automatic check(input string mode);
    logic [9:0] outputs;
    logic [9:0] want;
    outputs = outputs_now();
    want = expand(expected(en, test_en), band);
    if ($isunknown(outputs)) begin
      failures++;
      $display("FAIL %s: unknown output %b", mode, outputs);
    end else if (outputs !== want) begin
      failures++;
      $display("FAIL %s: outputs %b, expected %b", mode, outputs, want);
    end else begin
      $display("pass %s: outputs %b", mode, outputs);
    end
  endtask

  // each output on its own, so that a floating one is named
  task automatic check_reset();
    string output_names[10] = '{"BIAS_EN", "BIAS_EN_B", "DET_EN", "DET_EN_B",
                                "SEL_DET", "SEL_DET_B", "SEL_MON", "SEL_MON_B",
                                "BANK_IN", "BANK_TAIL"};
    logic [9:0] outputs;
    logic [9:0] want;
    outputs = outputs_now();
    want = expand(expected(1'b0, 1'b0), 1'b0);
    for (int index = 0; index < 10; index++) begin
      if (outputs[9 - index] === 1'bz) begin
        failures++;
        $display("FAIL reset: %s floating", output_names[index]);
      end else if (outputs[9 - index] === 1'bx) begin
        failures++;
        $display("FAIL reset: %s unknown", output_names[index]);
      end else if (outputs[9 - index] !== want[9 - index]) begin
        failures++;
        $display("FAIL reset: %s is %b, expected %b", output_names[index],
                 outputs[9 - index], want[9 - index]);
      end
    end
    $display("%s reset: outputs %b", outputs === want ? "pass" : "FAIL", outputs);
  endtask

  task automatic apply(input logic en_pin, input logic test_pin, input logic band_pin,
                       input string mode);
    en = en_pin;
    test_en = test_pin;
    band = band_pin;
    #10;
    check({mode, " in ", bands[band_pin]});
  endtask

  initial begin
    // reset, with the pins untouched since time zero
    #20;
    check_reset();

    // each mode from reset
    apply(0, 0, 0, "off");
    apply(1, 0, 0, "normal");
    apply(1, 1, 0, "gain test");
    apply(0, 1, 0, "bias monitor");

    // every transition, states indexed by {BAND, EN, TEST_EN}
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          apply(from[1], from[0], from[2], names[from[1:0]]);
          apply(to[1], to[0], to[2], {names[from[1:0]], " to ", names[to[1:0]]});
        end

    // the count is the result, read by the logic_bench row
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
