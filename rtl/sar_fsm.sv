// Five-step successive-approximation search of the PA gate-bias code.
`timescale 1ns / 1ps

module sar_fsm (
  input  logic       clk,
  input  logic       en,         // asynchronous, active-low reset
  input  logic       cmp,        // high when the detector is above its replica
  input  logic [4:0] code_in,
  input  logic       code_load,
  output logic [4:0] code,
  output logic       done,
  output logic       clipped
);

  logic       en_meta, en_sync;
  logic [4:0] trial;             // one-hot bit under test, zero when idle or held
  logic       kept, cleared;     // a decision low, a decision high, seen so far
  logic [4:0] decided;

  assign decided = cmp ? code & ~trial : code;

  // EN SYNCHRONISER
  // Only en_meta can see en released close to a clock edge. Every other flop
  // holds its reset value until en_sync rises, so its recovery time cannot be
  // violated.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end

  // SEARCH
  // Reset holds midscale, the first trial, so that the gate bias charges from
  // the rise of en. Started from code 0, the bias network (R_B with the gate
  // and foot capacitors) was still 2.5 codes short at the first decision.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      code    <= 5'b10000;
      trial   <= '0;
      done    <= 1'b0;
      clipped <= 1'b0;
      kept    <= 1'b0;
      cleared <= 1'b0;
    end else if (en_sync && !done) begin
      if (trial == '0) begin
        // code_load and code_in are sampled once, on the first edge after
        // en_sync rises, and are not synchronised. They must be steady before
        // en rises.
        if (code_load) begin
          code <= code_in;
          done <= 1'b1;
        end else begin
          code  <= 5'b10000;
          trial <= 5'b10000;
        end
      end else begin
        trial   <= trial >> 1;
        kept    <= kept || !cmp;
        cleared <= cleared || cmp;

        if (trial[0]) begin
          done <= 1'b1;

          // Five equal decisions mean that no crossing was found. A search
          // that ran out at the top, as with no carrier, falls back to code 8.
          // Code 8 lies at or below every corner's landing, so a carrier that
          // arrives later cannot overstress the output stage.
          if (!cleared && !cmp) begin
            code    <= 5'b01000;
            clipped <= 1'b1;
          end else if (!kept && cmp) begin
            code    <= '0;
            clipped <= 1'b1;
          end else begin
            code <= decided;
          end
        end else begin
          code <= decided | (trial >> 1);
        end
      end
    end

endmodule
