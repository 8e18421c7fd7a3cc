// Reset test of the SAR FSM around the amplifier model, with inputs unknown under reset.
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime CLOCK_START = 20.0;
  localparam realtime CAL_LIMIT = 1000.0;
  localparam realtime DECISION = 1.0;

  logic       clk = 1'bx;
  logic       en;
  logic       carrier = 1'b1;
  logic       cmp = 1'bx;
  logic [4:0] code_in = 5'bx;
  logic       code_load = 1'bx;
  logic [4:0] code;
  logic       done;
  logic       clipped;

  logic       above;
  real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct;

  int      failures = 0;
  int      unknown_outputs = 0;
  bit      watching = 1'b0;
  bit      comparator_on = 1'b0;
  string   step;

  sar_fsm dut (.*);

  pa_model model (.code, .en, .carrier, .above, .pout_dbm, .h2_dbc, .h3_dbc, .supply_mw,
                  .efficiency_pct);

  // en is low from time 0. The nonblocking write lands after every always
  // block waits on its edge, so the flops see en fall from unknown.
  initial en <= 1'b0;

  initial begin : clock
    #(CLOCK_START) clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  // COMPARATOR
  // Unknown while en is low, then deciding on the falling edge of clk.
  always @(negedge clk) cmp <= #(DECISION) comparator_on ? above : 1'bx;

  // MONITORS
  always @(code or done or clipped)
    if (watching) check_known("output change");

  // HELPERS
  task automatic check_known(input string moment);
    if (^{code, done, clipped} === 1'bx) begin
      unknown_outputs++;
      $display("  UNKNOWN %s, %s at %0.1f ns: code %b done %b clipped %b",
               step, moment, $realtime, code, done, clipped);
    end
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("  FAIL %s: %s", step, message);
    end
  endtask

  task automatic check_reset(input string moment);
    check_known(moment);
    check(code === 5'd16 && done === 1'b0 && clipped === 1'b0,
          $sformatf("%s: code %b done %b clipped %b, expected midscale", moment, code, done,
                    clipped));
  endtask

  task automatic inputs_unknown();
    comparator_on = 1'b0;
    code_in = 5'bx;
    code_load = 1'bx;
  endtask

  // code_in and code_load must be steady before en rises, and the comparator
  // decides from its first falling edge.
  task automatic wake(input realtime phase);
    code_in = 5'd0;
    code_load = 1'b0;
    comparator_on = 1'b1;
    @(posedge clk);
    #(phase) en = 1'b1;
  endtask

  task automatic drop_en(input int edges, input realtime phase);
    repeat (edges) @(posedge clk);
    #(phase) en = 1'b0;
    #1 check_reset($sformatf("en low %0.0f ns after edge %0d", phase, edges));
    inputs_unknown();
    repeat (2) @(posedge clk);
    #1 check_reset("two edges with en low");
  endtask

  task automatic finish_search();
    fork : wait_done
      wait (done === 1'b1);
      #(CAL_LIMIT);
    join_any
    disable wait_done;
    check(done === 1'b1, "no done after a fresh search");
    repeat (2) @(posedge clk);
    #1 check_known("after done");
  endtask

  // TESTS
  realtime drop_phases [4] = '{10.0, 30.0, 50.0, 99.0};

  initial begin : tests
    #1;
    step = "en low from time 0";
    check_reset("before the first clock edge");
    watching = 1'b1;
    repeat (3) @(posedge clk);
    #1 check_reset("three edges with en low and inputs unknown");

    foreach (drop_phases[i]) begin
      step = $sformatf("en low mid-search, %0.0f ns after an edge", drop_phases[i]);
      wake(10.0);
      drop_en(3 + i, drop_phases[i]);
    end

    step = "fresh search after the drops";
    wake(10.0);
    finish_search();

    step = "en low mid-hold";
    drop_en(1, 40.0);

    $display("reset test: %0d failed checks, %0d unknown outputs", failures, unknown_outputs);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #100us;
    $fatal(1, "logic_reset_tb: watchdog expired at %0.1f ns", $realtime);
  end

endmodule
