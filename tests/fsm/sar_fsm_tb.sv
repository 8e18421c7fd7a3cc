// Self-checking testbench of the SAR FSM with a clocked comparator model.
`timescale 1ns/1ps

module sar_fsm_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime EN_PHASE = 10.0;
  localparam realtime DONE_LIMIT = 800.0;
  localparam int STEP_COUNT = 8;

  typedef enum {MODEL, STUCK_LOW, STUCK_HIGH, TOGGLE} comparator_mode_t;

  logic       clk = 1'b0;
  logic       en;
  logic       cmp = 1'b0;
  logic [4:0] code_in = 5'b10101;
  logic       code_load = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       clipped;

  comparator_mode_t comparator_mode = MODEL;
  int      target = 0;
  int      passed = 0;
  int      failed = 0;
  int      unknown_outputs = 0;
  int      test_errors;
  bit      watching = 1'b0;
  realtime en_time, done_time;

  sar_fsm dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // Decides on the falling edge and holds until the next one, like the
  // StrongARM with its SR latch.
  always @(negedge clk)
    case (comparator_mode)
      STUCK_LOW:  cmp <= #5 1'b0;
      STUCK_HIGH: cmp <= #5 1'b1;
      TOGGLE:     cmp <= #5 ~cmp;
      default:    cmp <= #5 (code > target);
    endcase

  // MONITORS
  always @(posedge done) done_time = $realtime;

  always @(code or done or clipped)
    if (watching && ^{code, done, clipped} === 1'bx) begin
      unknown_outputs++;
      $display("  unknown output at %0.1f ns: code %b done %b clipped %b",
               $realtime, code, done, clipped);
    end

  // HELPERS
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      test_errors++;
      $display("  %s", message);
    end
  endtask

  task automatic begin_test();
    test_errors = 0;
  endtask

  task automatic end_test(input string name);
    if (test_errors == 0) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic power_down();
    #(PERIOD / 4) en = 1'b0;
    #1;
    check(code === 5'd16 && done === 1'b0 && clipped === 1'b0,
          $sformatf("reset not applied with en low: code %b done %b clipped %b",
                    code, done, clipped));
    repeat (2) @(posedge clk);
  endtask

  task automatic wake(input realtime phase);
    @(posedge clk);
    #(phase) en = 1'b1;
    en_time = $realtime;
  endtask

  task automatic run_search(input realtime phase);
    power_down();
    wake(phase);
    repeat (STEP_COUNT) @(posedge clk);
    #1;
  endtask

  task automatic expect_result(input int expected_code, input bit expected_clipped);
    check(done === 1'b1, $sformatf("done is %b after %0d clock edges", done, STEP_COUNT));
    check(code === expected_code[4:0],
          $sformatf("code %0d, expected %0d", code, expected_code));
    check(clipped === expected_clipped,
          $sformatf("clipped %b, expected %b", clipped, expected_clipped));
  endtask

  function automatic int expected_for(input int goal);
    if (goal == 0) return 0;
    if (goal == 31) return 8;
    return goal;
  endfunction

  // TESTS
  int         steps [STEP_COUNT];
  int         expected_steps [STEP_COUNT] = '{16, 16, 16, 8, 12, 10, 9, 8};
  realtime    phases [4] = '{1.0, 10.0, 50.0, 99.0};
  logic [4:0] held_code;

  initial begin : tests
    // Reset with en low before any clock edge
    begin_test();
    #1 en = 1'b0;
    #1;
    check(^{code, done, clipped} !== 1'bx,
          $sformatf("unknown output under reset: code %b done %b clipped %b",
                    code, done, clipped));
    check(code === 5'd16 && done === 1'b0 && clipped === 1'b0, "outputs not at midscale under reset");
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #1;
    check(code === 5'd16 && done === 1'b0, "outputs moved with en low and clk running");
    end_test("reset with en low");

    // Comparator stuck
    begin_test();
    comparator_mode = STUCK_LOW;
    run_search(EN_PHASE);
    expect_result(8, 1'b1);
    end_test("cmp stuck low ends at 8, clipped");

    begin_test();
    comparator_mode = STUCK_HIGH;
    run_search(EN_PHASE);
    expect_result(0, 1'b1);
    end_test("cmp stuck high ends at 0, clipped");

    // Step sequence and latency
    begin_test();
    comparator_mode = MODEL;
    target = 8;
    power_down();
    wake(EN_PHASE);
    for (int i = 0; i < STEP_COUNT; i++) begin
      @(posedge clk);
      #1;
      steps[i] = code;
      check(done === (i == STEP_COUNT - 1),
            $sformatf("done %b after clock edge %0d", done, i + 1));
    end
    for (int i = 0; i < STEP_COUNT; i++)
      check(steps[i] == expected_steps[i],
            $sformatf("code %0d after clock edge %0d, expected %0d",
                      steps[i], i + 1, expected_steps[i]));
    expect_result(8, 1'b0);
    check(done_time - en_time == DONE_LIMIT - EN_PHASE,
          $sformatf("en to done %0.3f ns, expected %0.3f ns",
                    done_time - en_time, DONE_LIMIT - EN_PHASE));
    $display("  en to done %0.1f ns with en %0.0f ns after a rising edge",
             done_time - en_time, EN_PHASE);
    end_test("target 8, step sequence and en to done");

    begin_test();
    target = 29;
    run_search(EN_PHASE);
    expect_result(29, 1'b0);
    end_test("target 29");

    begin_test();
    target = 31;
    run_search(EN_PHASE);
    expect_result(8, 1'b1);
    end_test("target 31 ends at 8, clipped");

    begin_test();
    for (int goal = 0; goal < 32; goal++) begin
      target = goal;
      run_search(EN_PHASE);
      expect_result(expected_for(goal), goal == 0 || goal == 31);
    end
    end_test("every target from 0 to 31");

    // en phase against the clock
    begin_test();
    target = 13;
    foreach (phases[i]) begin
      run_search(phases[i]);
      expect_result(13, 1'b0);
      check(done_time - en_time == DONE_LIMIT - phases[i],
            $sformatf("en to done %0.3f ns with en %0.0f ns after a rising edge",
                      done_time - en_time, phases[i]));
      check(done_time - en_time <= DONE_LIMIT, "en to done above 800 ns");
    end
    end_test("en to done at every en phase");

    // Override
    begin_test();
    comparator_mode = TOGGLE;
    code_in = 5'd21;
    code_load = 1'b1;
    power_down();
    wake(EN_PHASE);
    repeat (3) @(posedge clk);
    #1;
    check(done === 1'b1 && code === 5'd21 && clipped === 1'b0,
          $sformatf("override: code %0d done %b clipped %b on the third edge",
                    code, done, clipped));
    check(done_time - en_time == 3 * PERIOD - EN_PHASE,
          $sformatf("override en to done %0.3f ns", done_time - en_time));
    code_in = 5'd3;
    repeat (3) @(posedge clk);
    #1;
    check(code === 5'd21 && done === 1'b1, "override code followed code_in after the start");
    code_load = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check(code === 5'd21 && done === 1'b1, "override code lost when code_load fell");
    code_in = 5'b10101;
    comparator_mode = MODEL;
    end_test("override with code_load holds code_in");

    // en low mid-search
    begin_test();
    target = 13;
    power_down();
    wake(EN_PHASE);
    repeat (4) @(posedge clk);
    code_load = 1'b1;
    #20 en = 1'b0;
    #1;
    check(code === 5'd16 && done === 1'b0 && clipped === 1'b0,
          $sformatf("en low mid-search: code %0d done %b clipped %b", code, done, clipped));
    code_load = 1'b0;
    target = 6;
    wake(EN_PHASE);
    repeat (3) @(posedge clk);
    #1 code_load = 1'b1;
    repeat (STEP_COUNT - 3) @(posedge clk);
    #1;
    expect_result(6, 1'b0);
    code_load = 1'b0;
    end_test("en low mid-search, then a fresh search");

    // en low mid-hold
    begin_test();
    comparator_mode = STUCK_LOW;
    run_search(EN_PHASE);
    expect_result(8, 1'b1);
    #30 en = 1'b0;
    #1;
    check(code === 5'd16 && done === 1'b0 && clipped === 1'b0,
          $sformatf("en low mid-hold: code %0d done %b clipped %b", code, done, clipped));
    comparator_mode = MODEL;
    target = 5;
    wake(EN_PHASE);
    repeat (STEP_COUNT) @(posedge clk);
    #1;
    expect_result(5, 1'b0);
    end_test("en low mid-hold, then a fresh search");

    // Hold after done
    begin_test();
    target = 22;
    run_search(EN_PHASE);
    expect_result(22, 1'b0);
    held_code = code;
    comparator_mode = TOGGLE;
    repeat (10) begin
      @(posedge clk);
      #1;
      check(code === held_code && done === 1'b1 && clipped === 1'b0,
            $sformatf("hold lost: code %0d done %b clipped %b", code, done, clipped));
    end
    comparator_mode = MODEL;
    end_test("code held after done with cmp toggling");

    begin_test();
    check(unknown_outputs == 0,
          $sformatf("%0d unknown output events after reset", unknown_outputs));
    end_test("no unknown output after reset");

    $display("failures = %0d", failed);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("fsm: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #1ms;
    $display("fsm: watchdog expired at %0.1f ns", $realtime);
    $fatal(1);
  end

endmodule
