// Ramp DAC and buffer at DC: RAMP for each code. The nominal levels come from the string
// taps and the buffer transfer simulated at the corner; a draw adds the string's own
// mismatch, each unit resistance scaled by (1 + unit_sigma * N(0, 1)).

`timescale 1ns/1ps

module khabit_dac_model;

  localparam int CODES = 256;

  real vrefl = 1.2;
  real vrefh = 2.2;
  real unit_sigma = 0.0;
  real nominal [0:CODES-1];
  real level [0:CODES-1];

  function real lsb();
    return (vrefh - vrefl) / CODES;
  endfunction

  function real tap(input int code);
    return level[code];
  endfunction

  task automatic load(input string path);
    int file, count;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "dac: cannot open %s", path);
    for (int code = 0; code < CODES; code++) begin
      count = $fscanf(file, "%f", value);
      if (count != 1) $fatal(1, "dac: %s ends at code %0d", path, code);
      nominal[code] = value;
      level[code] = value;
    end
    $fclose(file);
  endtask

  // string of 256 units from VREFL to VREFH; the draw moves each tap by its
  // share of the total against an even string
  task automatic draw(inout int seed);
    real unit [0:CODES-1];
    real total, sum;
    total = 0.0;
    for (int i = 0; i < CODES; i++) begin
      unit[i] = 1.0 + unit_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      total += unit[i];
    end
    sum = 0.0;
    for (int code = 0; code < CODES; code++) begin
      level[code] = nominal[code] + (vrefh - vrefl) * (sum / total - real'(code) / CODES);
      sum += unit[code];
    end
  endtask

  task automatic restore();
    for (int code = 0; code < CODES; code++) level[code] = nominal[code];
  endtask

endmodule
