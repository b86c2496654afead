`timescale 1ns / 1ps

module kuriq_cosim (
  input  wire [2:0]  pins_in,
  output wire [27:0] pins_out
);

  wire       clkc   = pins_in[0];
  wire       pd     = pins_in[1];
  wire       cmpout = pins_in[2];
  wire [6:0] code_i;
  wire [6:0] code_q;
  wire emit, ready, done, holdv, track, preset, coarse, fine, join_x, cint, xhold, pre, muxi, muxq;

  // power-on reset pulse, so that a deck holding PD low from time zero runs a measurement
  // It starts low and rises in the first delta cycle to give the flip-flops an edge.
  reg power_on;
  initial begin
    power_on = 1'b0;
    #0 power_on = 1'b1;
    #1 power_on = 1'b0;
  end

  kuriq_sequencer sequencer (
    .CLKC(clkc), .PD(pd | power_on), .CMPOUT(cmpout),
    .EMIT(emit), .READY(ready), .DONE(done), .I(code_i), .Q(code_q),
    .HOLDV(holdv), .TRACK(track), .PRESET(preset), .COARSE(coarse), .FINE(fine), .JOIN(join_x),
    .CINT(cint), .XHOLD(xhold), .PRE(pre), .MUXI(muxi), .MUXQ(muxq)
  );

  // Outputs that are high in reset leave inverted and are inverted back in the SPICE
  // wrapper: the operating point sees every cosimulated output low, and so finds these
  // high, in their reset state, rather than low.
  assign pins_out = {emit, ready, done, code_i, code_q,
                     ~holdv, ~track, ~preset, ~coarse, fine, join_x, ~cint, xhold, pre, muxi, muxq};

endmodule
