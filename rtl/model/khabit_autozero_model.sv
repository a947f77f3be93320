// Autozero residue. The switch opening leaves a pedestal on SN that depends on the tap it
// was closed at; it is the parabola through the trips simulated at taps 0, 128 and 255.
// Mismatch adds a residual offset per block (residue_sigma) and kT/C per conversion.

`timescale 1ns/1ps

module khabit_autozero_model;

  real pedestal_0 = 0.0;     // mV
  real pedestal_128 = 0.0;   // mV
  real pedestal_255 = 0.0;   // mV
  real residue_sigma = 0.0;  // mV
  real ktc_rms = 0.0;        // mV
  int seed = 1;

  // Lagrange parabola in the tap index
  function real pedestal(input real tap);
    return pedestal_0 * (tap - 128.0) * (tap - 255.0) / (128.0 * 255.0)
         - pedestal_128 * tap * (tap - 255.0) / (128.0 * 127.0)
         + pedestal_255 * tap * (tap - 128.0) / (255.0 * 127.0);
  endfunction

  function real residue();
    return residue_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function real ktc();
    return ktc_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

endmodule
