`timescale 1ns/1ps

// d_cosim takes one input and one output vector, the first bridge of each list on the msb
module lemixtrim_sar_cosim (
    input  logic [4:0] in,
    output logic [9:0] out
);

  logic [5:0] code;
  logic       swap, cen, strobe, done;

  lemixtrim_sar controller (
      .clk(in[4]),
      .rst_n(in[3]),
      .start(in[2]),
      .auto(in[1]),
      .trim_pins(6'd0),
      .comp(in[0]),
      .code(code),
      .swap(swap),
      .cen(cen),
      .strobe(strobe),
      .done(done)
  );

  assign out = {code, swap, cen, strobe, done};

endmodule
