// Self-checking testbench of the SAR FSM around the amplifier model.
`timescale 1ns / 1ps

module logic_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime SETTLE = 50.0;          // reference sweep, past the model's 40 ns
  localparam realtime CAL_LIMIT = 1000.0;     // en to done
  localparam realtime DECISION = 1.0;         // comparator clock to cmp
  localparam int      HOLD_EDGES = 4;

  logic       clk = 1'b0;
  logic       en;
  logic       carrier = 1'b1;
  logic       cmp;
  logic [4:0] code_in = 5'd0;
  logic       code_load = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       clipped;

  logic       above;
  real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct;

  logic [4:0] reference_code = 5'd0;
  logic       reference_above;
  real        reference_dbm, reference_h2, reference_h3, reference_supply, reference_efficiency;

  string   case_name, label;
  real     trip_dbm;
  int      override_code;
  int      failures = 0;
  int      unknown_outputs = 0;
  bit      watching = 1'b0;
  realtime en_time;

  sar_fsm dut (.*);

  pa_model model (.code, .en, .carrier, .above, .pout_dbm, .h2_dbc, .h3_dbc, .supply_mw,
                  .efficiency_pct);

  // Driven at every code with the carrier present, to find the model's own best code.
  pa_model reference (.code(reference_code), .en(1'b1), .carrier(1'b1), .above(reference_above),
                      .pout_dbm(reference_dbm), .h2_dbc(reference_h2), .h3_dbc(reference_h3),
                      .supply_mw(reference_supply), .efficiency_pct(reference_efficiency));

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // The StrongARM runs on clk inverted, so it decides on the falling edge of
  // clk and its SR latch holds cmp until the next falling edge.
  always @(negedge clk) cmp <= #(DECISION) above;

  // MONITORS
  always @(code or done or clipped)
    if (watching && ^{code, done, clipped} === 1'bx) begin
      unknown_outputs++;
      $display("  unknown output at %0.1f ns: code %b done %b clipped %b",
               $realtime, code, done, clipped);
    end

  // HELPERS
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("  FAIL %s: %s", label, message);
    end
  endtask

  task automatic power_down();
    @(posedge clk);
    #(PERIOD / 4) en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  task automatic search(input realtime phase, output realtime latency);
    power_down();
    @(posedge clk);
    #(phase) en = 1'b1;
    en_time = $realtime;
    fork : wait_done
      wait (done === 1'b1);
      #(CAL_LIMIT);
    join_any
    disable wait_done;
    latency = $realtime - en_time;
  endtask

  task automatic hold_check(input logic [4:0] final_code, input logic final_clipped);
    repeat (HOLD_EDGES) begin
      @(posedge clk);
      #1;
      check(code === final_code && done === 1'b1 && clipped === final_clipped,
            $sformatf("not held after done: code %0d done %b clipped %b", code, done, clipped));
    end
  endtask

  // REFERENCE SWEEP
  int  best_code;
  bit  monotonic;
  real code_dbm [32];

  task automatic sweep_reference();
    bit seen_above = 1'b0;
    best_code = -1;
    monotonic = 1'b1;
    for (int value = 0; value < 32; value++) begin
      reference_code = value[4:0];
      #(SETTLE);
      code_dbm[value] = reference_dbm;
      if (reference_above !== 1'b0 && reference_above !== 1'b1)
        $fatal(1, "logic_tb: model's above is %b at code %0d", reference_above, value);
      if (reference_above) seen_above = 1'b1;
      else begin
        best_code = value;
        if (seen_above) monotonic = 1'b0;
      end
    end
  endtask

  // The loop cannot tell a best code of 31 from a target out of reach at the
  // top, nor 0 from one out of reach at the bottom, and flags both as clipped.
  task automatic expected_result(output int expected_code, output bit expected_clipped);
    if (best_code >= 31) begin
      expected_code = 8;
      expected_clipped = 1'b1;
    end else if (best_code <= 0) begin
      expected_code = 0;
      expected_clipped = 1'b1;
    end else begin
      expected_code = best_code;
      expected_clipped = 1'b0;
    end
  endtask

  // CASES
  // Every case of one corner runs in this process, so the model's table is built once.
  // Trip levels around the target, one far out of reach at each end, the carrier missing
  // through the search, and the production-test override.
  realtime phases [4] = '{10.0, 1.0, 50.0, 99.0};
  localparam int CASES = 9;
  string   kinds [CASES] = '{"trip", "trip", "trip", "trip", "trip", "top", "bottom", "missing",
                             "override"};
  real     trips [CASES] = '{-2.0, -1.0, 0.0, 1.0, 2.0, 30.0, -100.0, 0.0, 0.0};

  task automatic run_case(input string kind, input real trip);
    int      expected_code;
    bit      expected_clipped;
    int      case_failures, case_unknown;
    realtime latency;

    case_name = kind;
    trip_dbm = trip;
    case_failures = failures;
    case_unknown = unknown_outputs;
    carrier = 1'b1;
    code_in = 5'd0;
    code_load = 1'b0;
    model.trip_dbm = trip;
    reference.trip_dbm = trip;

    sweep_reference();
    expected_result(expected_code, expected_clipped);
    label = $sformatf("%s at %.1f dBm", case_name, trip_dbm);
    $display("%s: model best code %0d (%.2f dBm at code %0d)", label, best_code,
             best_code < 0 ? code_dbm[0] : code_dbm[best_code], best_code < 0 ? 0 : best_code);
    check(monotonic, "model's comparator level is not monotonic in code");

    // A trip level near the target lands on the model's best code, or is clipped where it lies
    // beyond the corner's reach (+2 dBm at ss_cold).
    if (case_name == "trip")
      ;
    else if (case_name == "top")
      check(best_code == 31, $sformatf("trip level in reach, best code %0d", best_code));
    else if (case_name == "bottom")
      check(best_code <= 0, $sformatf("trip level in reach, best code %0d", best_code));
    else if (case_name == "missing") begin
      expected_code = 8;
      expected_clipped = 1'b1;
    end else if (case_name == "override") begin
      code_in = override_code[4:0];
      code_load = 1'b1;
      expected_code = override_code;
      expected_clipped = 1'b0;
    end else
      $fatal(1, "logic_tb: unknown case %s", case_name);

    foreach (phases[i]) begin
      carrier = case_name != "missing";
      search(phases[i], latency);
      check(done === 1'b1, $sformatf("no done within %0.0f ns of en", CAL_LIMIT));
      check(code === expected_code[4:0], $sformatf("code %0d, expected %0d", code, expected_code));
      check(clipped === expected_clipped,
            $sformatf("clipped %b, expected %b", clipped, expected_clipped));

      // A carrier that arrives after done must not move the code.
      carrier = 1'b1;
      hold_check(code, clipped);
      $display("%s: en %0.0f ns after clk, code %0d, clipped %b, done %0.0f ns after en, %.2f dBm",
               label, phases[i], code, clipped, latency, pout_dbm);
    end

    $display("case %s %+.1f: failures = %0d, unknown_outputs = %0d", kind, trip,
             failures - case_failures, unknown_outputs - case_unknown);
  endtask

  initial begin : cases
    if (!$value$plusargs("code_in=%d", override_code))
      $fatal(1, "logic_tb: +code_in missing for the override case");

    #1 en = 1'b0;
    #1 watching = 1'b1;

    for (int index = 0; index < CASES; index++)
      run_case(kinds[index], trips[index]);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #2ms;
    $fatal(1, "logic_tb: watchdog expired at %0.1f ns", $realtime);
  end

endmodule
