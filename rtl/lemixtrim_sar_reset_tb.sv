`timescale 1ns / 1ps

module lemixtrim_sar_reset_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       auto = 1'b0;
  logic [5:0] trim_pins = 6'd21;
  logic       comp = 1'b0;
  wire  [5:0] code;
  wire        swap;
  wire        cen;
  wire        strobe;
  wire        done;

  lemixtrim_sar dut (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .auto(auto),
      .trim_pins(trim_pins),
      .comp(comp),
      .code(code),
      .swap(swap),
      .cen(cen),
      .strobe(strobe),
      .done(done)
  );

  bit clock_on = 1'b0;
  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

  // the comparator's latch answers every strobe, alternately
  always @(posedge strobe) comp = ~comp;

  int samples = 0;
  int unknown = 0;

  task automatic sample(input string when);
    logic [9:0] outputs;

    outputs = {code, swap, cen, strobe, done};
    samples++;
    for (int index = 0; index < 10; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN %s: code %b swap %b cen %b strobe %b done %b", when, code, swap, cen,
                 strobe, done);
      end
  endtask

  // both modes at each clock edge
  task automatic sample_clocks(input int count, input string when);
    repeat (count) begin
      @(posedge clk);
      #1 sample({when, ", after a rising edge"});
      @(negedge clk);
      #1 sample({when, ", after a falling edge"});
    end
  endtask

  initial begin
    // reset with no clock yet
    #2 rst_n = 1'b0;
    #1 sample("in reset, no clock, manual");
    auto = 1'b1;
    #1 sample("in reset, no clock, auto");

    clock_on = 1'b1;
    sample_clocks(3, "in reset, auto");
    auto = 1'b0;
    sample_clocks(3, "in reset, manual");

    rst_n = 1'b1;
    sample_clocks(4, "after reset, manual");
    auto = 1'b1;
    sample_clocks(4, "after reset, auto");

    start = 1'b1;
    @(negedge clk) start = 1'b0;
    sample_clocks(46, "calibrating");
    auto = 1'b0;
    sample_clocks(2, "calibrated, manual");

    $display("RESET samples=%0d unknown_outputs=%0d", samples, unknown);
    $finish;
  end

endmodule
