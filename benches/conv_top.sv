// Sequencer as the conv bench runs it inside d_cosim: clock, reset and start are made here,
// the slice is in TEST with rows forced to 20, 85, 170 and 235, and pixel 0 converts.

`timescale 1ns/1ps

module conv_top (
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

  // 8 MHz
  reg clk = 1'b0;
  always #62.5 clk = ~clk;

  reg rst_n = 1'b0;
  reg start = 1'b0;
  initial begin
    #400 rst_n = 1'b1;
    #100 start = 1'b1;
  end

  khabit_sequencer sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .test(1'b1),
    .start(start),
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
