// Subthreshold comparator as an integrator with a dead time: at a constant overdrive V it
// decides after delay_fixed + charge / V. Its input noise is drawn once a decision.

`timescale 1ns/1ps

module khabit_comparator_model;

  real delay_fixed = 0.05;   // us
  real charge = 1.2;         // mV us
  real noise_rms = 0.0;      // mV, comparator alone, per decision
  int seed = 1;

  function real delay(input real overdrive_mv);
    return delay_fixed + charge / overdrive_mv;
  endfunction

  function real noise();
    return noise_rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

endmodule
