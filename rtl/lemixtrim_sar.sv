`timescale 1ns / 1ps

module lemixtrim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       auto,
    input  logic [5:0] trim_pins,
    input  logic       comp,
    output logic [5:0] code,
    output logic       swap,
    output logic       cen,
    output logic       strobe,
    output logic       done
);

  localparam logic [5:0] MIDSCALE = 6'd32;

  // decision periods of three clocks: 0 idle, 1 to 6 pass a, 7 exchange, 8 to 13 pass b
  localparam logic [3:0] LAST_A = 4'd6;
  localparam logic [3:0] EXCHANGE = 4'd7;
  localparam logic [3:0] LAST_B = 4'd13;

  logic       busy;
  logic [3:0] period;
  logic [1:0] phase;
  logic [5:0] trial;
  logic [5:0] result_a;
  logic       swap_q;
  logic       cen_q;
  logic       done_q;
  logic       window;
  logic       window_late;

  // decoded position
  logic       deciding;
  logic       period_end;
  logic [3:0] bit_index;
  logic [5:0] mask;
  logic       keep;
  logic [5:0] kept;
  logic [5:0] dropped;
  logic [6:0] sum_kept;
  logic [6:0] sum_dropped;

  assign deciding   = period != 4'd0 && period != EXCHANGE;
  assign period_end = phase == 2'd2;
  assign bit_index  = period > EXCHANGE ? LAST_B - period : LAST_A - period;
  assign mask       = deciding ? 6'd1 << bit_index : 6'd0;

  // pass b sees the comparator's inputs exchanged, so its decision is inverted
  assign keep = swap_q ? ~comp : comp;

  // both outcomes are formed ahead, so comp, which settles half a clock before the edge,
  // only selects between them
  assign kept        = trial | mask;
  assign dropped     = trial & ~mask;
  assign sum_kept    = {1'b0, result_a} + {1'b0, kept} + 7'd1;
  assign sum_dropped = {1'b0, result_a} + {1'b0, dropped} + 7'd1;

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy     <= 1'b0;
      period   <= 4'd0;
      phase    <= 2'd0;
      trial    <= MIDSCALE;
      result_a <= 6'd0;
      swap_q   <= 1'b0;
      cen_q    <= 1'b0;
      done_q   <= 1'b0;
      window   <= 1'b0;
    end else if (!auto) begin
      if (busy) trial <= MIDSCALE;
      busy   <= 1'b0;
      swap_q <= 1'b0;
      cen_q  <= 1'b0;
      window <= 1'b0;
    end else if (!busy) begin
      window <= 1'b0;
      if (start) begin
        busy   <= 1'b1;
        period <= 4'd0;
        phase  <= 2'd0;
        trial  <= MIDSCALE;
        swap_q <= 1'b0;
        cen_q  <= 1'b1;
        done_q <= 1'b0;
      end
    end else begin
      phase  <= period_end ? 2'd0 : phase + 2'd1;
      window <= deciding && phase == 2'd1;

      if (period_end) begin
        period <= period + 4'd1;

        if (period == LAST_A) begin
          result_a <= keep ? kept : dropped;
          trial    <= MIDSCALE;
          swap_q   <= 1'b1;
        end else if (period == LAST_B) begin
          busy   <= 1'b0;
          trial  <= keep ? sum_kept[6:1] : sum_dropped[6:1];
          swap_q <= 1'b0;
          cen_q  <= 1'b0;
          done_q <= 1'b1;
        end else if (deciding) begin
          trial <= (keep ? kept : dropped) | mask >> 1;
        end
      end
    end
  end

  // the strobe is raised from a falling-edge register, half a clock into the last clock of a
  // decision, and cut by the rising edge that registers comp
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) window_late <= 1'b0;
    else window_late <= window;
  end

  // outputs
  assign code   = auto ? trial : trim_pins;
  assign swap   = auto & swap_q;
  assign cen    = auto & cen_q;
  assign strobe = auto & window & window_late;
  assign done   = done_q;

endmodule
