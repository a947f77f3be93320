// Reset test of the sequencer: every output must be known from the first clock edge of reset
// on, in TEST and in normal mode, with inputs that change at random. Prints the count of
// unknown output bits seen at the sampled edges.

`timescale 1ns/1ps

module logic_reset;

  localparam int CYCLES = 6000;

  logic clk = 1'b0;
  logic rst_n;
  logic test;
  logic start;
  logic [31:0] force_codes;
  logic [1:0] pixel;
  logic [15:0] integ_cycles;
  logic colbit;

  wire [7:0] dac;
  wire bitx;
  wire [3:0] sel, rstb, wen, clr, rsel, az, rdb;
  wire pre_n, dout, dvalid, busy;

  khabit_sequencer dut (
    .clk(clk), .rst_n(rst_n), .test(test), .start(start), .force_codes(force_codes),
    .pixel(pixel), .integ_cycles(integ_cycles), .colbit(colbit), .dac(dac), .bitx(bitx),
    .sel(sel), .rstb(rstb), .wen(wen), .clr(clr), .rsel(rsel), .pre_n(pre_n), .az(az),
    .rdb(rdb), .dout(dout), .dvalid(dvalid), .busy(busy)
  );

  always #62.5 clk = ~clk;

  wire [61:0] outputs = {dac, bitx, sel, rstb, wen, clr, rsel, pre_n, az, rdb, dout, dvalid, busy};

  integer unknowns = 0;
  integer samples = 0;
  integer seed = 7;

  task automatic run(input logic test_mode);
    rst_n = 1'b0;
    test = test_mode;
    start = 1'b0;
    force_codes = $random(seed);
    pixel = $random(seed);
    integ_cycles = 16'd40;
    colbit = 1'b0;
    repeat (4) begin
      @(negedge clk);
      unknowns += $countbits(outputs, 1'bx, 1'bz);
      samples += 1;
    end
    rst_n = 1'b1;
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(negedge clk);
      start = (cycle % 3000) < 8;
      colbit = $random(seed);
      unknowns += $countbits(outputs, 1'bx, 1'bz);
      samples += 1;
    end
  endtask

  initial begin
    run(1'b1);
    run(1'b0);
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
