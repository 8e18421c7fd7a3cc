// One wake-up of the FSM around the real-number model at one grid point of make sweep.
`timescale 1ns / 1ps

module sweep_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime EN_PHASE = 10.0;
  localparam realtime RUN_LIMIT = 2000.0;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic [4:0] code;
  logic       done;
  logic       clipped;
  logic       above;
  real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct;
  logic [4:0] next_code;
  logic       next_above;
  real        next_dbm, next_h2, next_h3, next_supply, next_efficiency;
  real        worst_db;
  realtime    en_time, done_time;

  sar_fsm fsm (.clk, .en, .cmp, .code_in(5'd0), .code_load(1'b0), .code, .done, .clipped);
  pa_model amplifier (.code, .en, .carrier(1'b1), .above, .pout_dbm, .h2_dbc, .h3_dbc,
                      .supply_mw, .efficiency_pct);

  // NEIGHBOUR CODE
  // The landing within one code step, as the whole bench defines it: one code up, or one
  // down at 31.
  assign next_code = (code == 5'd31) ? 5'd30 : code + 5'd1;
  pa_model neighbour (.code(next_code), .en, .carrier(1'b1), .above(next_above),
                      .pout_dbm(next_dbm), .h2_dbc(next_h2), .h3_dbc(next_h3),
                      .supply_mw(next_supply), .efficiency_pct(next_efficiency));

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR
  // Decides on the falling edge of clk, as the StrongARM does on its inverted clock.
  always @(negedge clk) cmp <= above;

  always @(posedge done) done_time = $realtime;

  initial begin
    repeat (2) @(posedge clk);
    #(EN_PHASE) en = 1'b1;
    en_time = $realtime;

    fork
      wait (done === 1'b1);
      #(RUN_LIMIT) $fatal(1, "sweep_tb: no done within %0.0f ns of en", RUN_LIMIT);
    join_any
    disable fork;

    // the bias settles on the final code before the output is read
    #(PERIOD);
    $display("code = %0d", code);
    $display("clipped = %0d", clipped);
    worst_db = (next_dbm > 0.0) ? next_dbm : -next_dbm;
    if (2.0 * pout_dbm - next_dbm > worst_db) worst_db = 2.0 * pout_dbm - next_dbm;
    if (next_dbm - 2.0 * pout_dbm > worst_db) worst_db = next_dbm - 2.0 * pout_dbm;
    $display("t_cal_ns = %0.1f", done_time - en_time);
    $display("pout_dbm = %0.3f", pout_dbm);
    $display("efficiency_pct = %0.2f", efficiency_pct);
    $display("h2_dbc = %0.2f", h2_dbc);
    $display("h3_dbc = %0.2f", h3_dbc);
    $display("supply_mw = %0.3f", supply_mw);
    $display("pout_worst_db = %0.3f", worst_db);
    $finish;
  end

endmodule
