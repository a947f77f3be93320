// Self-checking bench of the sequencer around the behavioural slice.

`timescale 1ns/1ps

module logic_bench;

  localparam int ROWS = 4;
  localparam int PIXELS = 4;
  localparam int PLANES = 8;
  localparam int BITS = ROWS * PLANES;
  localparam int RESET_CODE = 230;
  localparam real LSB = 1.0 / 256.0;
  localparam int START_CYCLES = 4;
  localparam int CONVERSION_CYCLES = 6000;
  localparam int MESSAGES = 20;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b1;
  logic start = 1'b0;
  logic [8*ROWS-1:0] force_codes = '0;
  logic [1:0] pixel = '0;
  logic [15:0] integ_cycles = 16'd40;

  wire colbit;
  wire [7:0] dac;
  wire bitx, pre_n, dout, dvalid, busy;
  wire [PIXELS-1:0] sel, rstb, wen, clr, rsel;
  wire [ROWS-1:0] az, rdb;

  khabit_sequencer #(.ROWS(ROWS), .RESET_CODE(8'(RESET_CODE))) dut (
    .clk(clk), .rst_n(rst_n), .test(test), .start(start), .force_codes(force_codes),
    .pixel(pixel), .integ_cycles(integ_cycles), .colbit(colbit), .dac(dac), .bitx(bitx),
    .sel(sel), .rstb(rstb), .wen(wen), .clr(clr), .rsel(rsel), .pre_n(pre_n), .az(az),
    .rdb(rdb), .dout(dout), .dvalid(dvalid), .busy(busy)
  );

  khabit_slice_model #(.ROWS(ROWS), .PIXELS(PIXELS)) slice (
    .dac(dac), .bitx(bitx), .sel(sel), .rstb(rstb), .wen(wen), .clr(clr), .rsel(rsel),
    .pre_n(pre_n), .az(az), .rdb(rdb), .busy(busy), .colbit(colbit)
  );

  always #62.5 clk = ~clk;

  integer failures = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= MESSAGES) $display("failure at %0.3f us: %s", $realtime / 1000.0, text);
  endtask

  // DOUT, one bit at each DVALID
  logic stream [0:BITS-1];
  integer bit_count = 0;
  integer conversions = 0;

  always @(negedge clk) begin
    if (dvalid !== 1'b0) begin
      if (bit_count < BITS) stream[bit_count] = (dvalid === 1'b1) ? dout : 1'bx;
      bit_count++;
    end
  end

  always @(posedge busy) conversions++;

  // TEST holds every select open and every photodiode in reset from the clock after it is set
  logic test_before = 1'b1;
  logic test_broken = 1'b0;

  always @(negedge clk) begin
    if (rst_n === 1'b1 && test === 1'b1 && test_before === 1'b1 && (sel !== '0 || rstb !== '0)) begin
      if (!test_broken) fail($sformatf("TEST with SEL %b, RSTB %b", sel, rstb));
      test_broken = 1'b1;
    end else begin
      test_broken = 1'b0;
    end
    test_before = test;
  end

  // Gray word of one row, MSB plane first; -1 if a bit is unknown
  // Each bit is copied before $isunknown, because Icarus 13 reports an element of an unpacked
  // array indexed by plane * ROWS + row as unknown when it is not.
  function automatic int decode(input int row);
    int gray, binary, value;
    logic plane_bit;
    gray = 0;
    for (int plane = 0; plane < PLANES; plane++) begin
      plane_bit = stream[plane * ROWS + row];
      if ($isunknown(plane_bit)) return -1;
      gray = (gray << 1) | plane_bit;
    end
    binary = 0;
    value = 0;
    for (int k = PLANES - 1; k >= 0; k--) begin
      value ^= (gray >> k) & 1;
      binary |= value << k;
    end
    return binary;
  endfunction

  function automatic logic [7:0] code_of(input logic [8*ROWS-1:0] codes, input int row);
    return codes[8 * row +: 8];
  endfunction

  task automatic wait_busy(input logic level, input int cycles, input string label, output bit seen);
    seen = 1'b0;
    for (int cycle = 0; cycle < cycles && !seen; cycle++) begin
      @(negedge clk);
      seen = (busy === level);
    end
    if (!seen) fail($sformatf("%s: BUSY not %b within %0d cycles", label, level, cycles));
  endtask

  // one conversion from idle, with TEST, the codes, the pixel and the light already set
  task automatic convert(input string label, input logic [8*ROWS-1:0] expected, input bit hold_start,
                         inout int codes_checked, inout int codes_wrong);
    bit seen;
    int code;
    bit_count = 0;
    @(negedge clk);
    start = 1'b1;
    wait_busy(1'b1, START_CYCLES, label, seen);
    if (!seen) begin
      start = 1'b0;
      codes_checked += ROWS;
      codes_wrong += ROWS;
      return;
    end
    if (!hold_start) begin
      @(negedge clk);
      start = 1'b0;
    end
    wait_busy(1'b0, CONVERSION_CYCLES, label, seen);

    if (bit_count != BITS) fail($sformatf("%s: %0d DOUT bits, expected %0d", label, bit_count, BITS));
    for (int row = 0; row < ROWS; row++) begin
      codes_checked++;
      code = (bit_count == BITS) ? decode(row) : -1;
      if (code != int'(code_of(expected, row))) begin
        codes_wrong++;
        fail($sformatf("%s: row %0d decodes %0d, expected %0d", label, row, code, code_of(expected, row)));
      end
    end
  endtask

  // light drop on every pixel of the row, given in LSB; the selected one sets the code
  task automatic light_row(input int row, input int selected, input int drop_lsb, input int neighbour_lsb);
    for (int p = 0; p < PIXELS; p++)
      slice.set_light(row, p, LSB * ((p == selected) ? drop_lsb : neighbour_lsb));
  endtask

  function automatic logic [8*ROWS-1:0] normal_codes(input logic [8*ROWS-1:0] drops);
    logic [8*ROWS-1:0] codes;
    for (int row = 0; row < ROWS; row++)
      codes[8 * row +: 8] = (drops[8 * row +: 8] >= RESET_CODE) ? 8'd0 : 8'(RESET_CODE - drops[8 * row +: 8]);
    return codes;
  endfunction

  task automatic set_normal(input int selected, input logic [8*ROWS-1:0] drops);
    pixel = 2'(selected);
    for (int row = 0; row < ROWS; row++) light_row(row, selected, drops[8 * row +: 8], 400);
  endtask

  integer case_failures, case_violations;

  task automatic begin_case();
    case_failures = failures;
    case_violations = slice.violations;
  endtask

  task automatic end_case(input string name, input string what, input int checked, input int wrong);
    $display("case %s: %s, %0d codes, %0d wrong, %0d other failures, %0d rule violations",
             name, what, checked, wrong, failures - case_failures - wrong, slice.violations - case_violations);
  endtask

  localparam logic [8*ROWS-1:0] DARK = {8'd3, 8'd2, 8'd1, 8'd0};
  localparam logic [8*ROWS-1:0] MEDIUM = {8'd165, 8'd130, 8'd95, 8'd60};
  localparam logic [8*ROWS-1:0] BRIGHT = {8'd250, 8'd230, 8'd229, 8'd200};

  initial begin
    int checked, wrong, count;
    bit seen;
    logic [8*ROWS-1:0] codes;

    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // TEST: every code once, four rows at a time, then 0 and 255 on every row
    begin_case();
    checked = 0;
    wrong = 0;
    test = 1'b1;
    for (int sweep = 0; sweep < 64; sweep++) begin
      for (int row = 0; row < ROWS; row++) codes[8 * row +: 8] = 8'(4 * sweep + row);
      force_codes = codes;
      pixel = 2'(sweep % 4);
      convert($sformatf("test sweep %0d", sweep), codes, 1'b0, checked, wrong);
    end
    force_codes = '0;
    pixel = 2'd1;
    convert("test all 0", force_codes, 1'b0, checked, wrong);
    force_codes = '1;
    pixel = 2'd2;
    convert("test all 255", force_codes, 1'b0, checked, wrong);
    end_case("test_sweep", "66 TEST conversions", checked, wrong);

    // normal mode: dark, medium and bright light on three pixels, neighbours bright
    begin_case();
    checked = 0;
    wrong = 0;
    test = 1'b0;
    repeat (2) @(negedge clk);
    set_normal(1, DARK);
    convert("normal dark", normal_codes(DARK), 1'b0, checked, wrong);
    set_normal(2, MEDIUM);
    convert("normal medium", normal_codes(MEDIUM), 1'b0, checked, wrong);
    set_normal(3, BRIGHT);
    convert("normal bright", normal_codes(BRIGHT), 1'b0, checked, wrong);
    end_case("normal", "3 light levels", checked, wrong);

    // reset in plane 2, then a clean conversion
    begin_case();
    checked = 0;
    wrong = 0;
    set_normal(0, MEDIUM);
    bit_count = 0;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (1000) @(negedge clk);
    if (busy !== 1'b1) fail("reset: not converting before the reset");
    count = bit_count;
    rst_n = 1'b0;
    #1;
    if ({dac, bitx, sel, rstb, wen, clr, rsel, pre_n, az, rdb, dout, dvalid, busy} !==
        {8'd0, 1'b0, {PIXELS{1'b0}}, {PIXELS{1'b1}}, {PIXELS{1'b0}}, {PIXELS{1'b1}}, {PIXELS{1'b0}}, 1'b0,
         {ROWS{1'b1}}, {ROWS{1'b1}}, 1'b0, 1'b0, 1'b0})
      fail("reset: outputs not at their reset values");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    if (busy !== 1'b0 || bit_count != count) fail("reset: conversion went on after the reset");
    if (count != 5 * ROWS) fail($sformatf("reset: %0d DOUT bits before a reset in plane 2, expected %0d", count, 5 * ROWS));
    set_normal(2, MEDIUM);
    convert("after reset", normal_codes(MEDIUM), 1'b0, checked, wrong);
    end_case("reset", "reset in plane 2, then a clean conversion", checked, wrong);

    // START held across the time of two conversions, then released
    begin_case();
    checked = 0;
    wrong = 0;
    test = 1'b1;
    repeat (2) @(negedge clk);
    force_codes = {8'd99, 8'd201, 8'd142, 8'd37};
    pixel = 2'd3;
    count = conversions;
    convert("start held", force_codes, 1'b1, checked, wrong);
    repeat (CONVERSION_CYCLES) @(negedge clk);
    if (conversions != count + 1 || busy !== 1'b0 || bit_count != BITS)
      fail($sformatf("start held: %0d conversions and %0d DOUT bits", conversions - count, bit_count));
    start = 1'b0;
    repeat (2) @(negedge clk);
    force_codes = {8'd127, 8'd128, 8'd3, 8'd250};
    pixel = 2'd0;
    convert("after release", force_codes, 1'b0, checked, wrong);
    end_case("start_held", "START high over two conversion times, then released", checked, wrong);

    // TEST changed while idle, each way
    begin_case();
    checked = 0;
    wrong = 0;
    test = 1'b0;
    repeat (2) @(negedge clk);
    set_normal(3, MEDIUM);
    convert("to normal", normal_codes(MEDIUM), 1'b0, checked, wrong);
    test = 1'b1;
    repeat (2) @(negedge clk);
    force_codes = {8'd192, 8'd64, 8'd254, 8'd1};
    pixel = 2'd1;
    convert("to TEST", force_codes, 1'b0, checked, wrong);
    end_case("test_idle", "normal then TEST", checked, wrong);

    failures += slice.violations;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
