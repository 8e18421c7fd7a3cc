// Steps the model over every code and prints one line a code.
`timescale 1ns / 1ps

module model_table;
  logic [4:0] code = 5'd0;
  logic       en = 1'b1;
  logic       carrier = 1'b1;
  logic       above;
  real        pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct;

  pa_model model (.*);

  initial begin : sweep
    int code_value;
    for (code_value = 0; code_value < 32; code_value++) begin
      code = code_value[4:0];
      #50;
      $display("model code=%0d pout_dbm=%.4f h2_dbc=%.3f h3_dbc=%.3f supply_mw=%.4f efficiency_pct=%.3f above=%0d vgb_v=%.5f vga_v=%.5f",
               code_value, pout_dbm, h2_dbc, h3_dbc, supply_mw, efficiency_pct, above,
               model.table_vgb[code_value], model.table_vga[code_value]);
    end
    $finish;
  end
endmodule
