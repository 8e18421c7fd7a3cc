// Drives the model's ports through enable, carrier and code changes and prints what it sees.
`timescale 1ns / 1ps

module model_check;
  logic [4:0] code = 5'd16;
  logic       en = 1'b0;
  logic       carrier = 1'b1;
  logic       above;
  real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct;

  pa_model model (.*);

  task automatic show(input string label);
    $display("check %s time_ns=%0.1f code=%0d pout_dbm=%.4f above=%0d supply_mw=%.4f",
             label, $realtime, code, pout_dbm, above, supply_mw);
  endtask

  initial begin
    #1 show("en_low");
    en = 1'b1;
    #1 show("en_rising");
    #49 show("en_settled");
    code = 5'd24;
    #1 show("code_changed");
    #49 show("code_settled");
    carrier = 1'b0;
    #1 show("carrier_low");
    carrier = 1'b1;
    #50 show("carrier_back");
    en = 1'b0;
    #1 show("en_falling");
    $finish;
  end
endmodule
