// Sequencer as the conv bench runs it: TEST, rows forced to 20, 85, 170 and 235, pixel 0,
// start held high so the conversion begins when reset is released.

module conv_seq (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       colbit,
  output wire [7:0] dac,
  output wire       bitx,
  output wire [3:0] sel,
  output wire [3:0] rstb,
  output wire [3:0] wen,
  output wire [3:0] clr,
  output wire [3:0] rsel,
  output wire       pre_n,
  output wire [3:0] az,
  output wire [3:0] rdb,
  output wire       dout,
  output wire       dvalid,
  output wire       busy
);

  khabit_sequencer sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .test(1'b1),
    .start(1'b1),
    .force_codes({8'd235, 8'd170, 8'd85, 8'd20}),
    .pixel(2'd0),
    .integ_cycles(16'd0),
    .colbit(colbit),
    .dac(dac),
    .bitx(bitx),
    .sel(sel),
    .rstb(rstb),
    .wen(wen),
    .clr(clr),
    .rsel(rsel),
    .pre_n(pre_n),
    .az(az),
    .rdb(rdb),
    .dout(dout),
    .dvalid(dvalid),
    .busy(busy)
  );

endmodule
