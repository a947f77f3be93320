// Ramp buffer after a code step: it slews at slew_rate until it is within slew_rate * tau
// of the new level, then closes exponentially with tau. A small tail (tail_ratio of the
// step, decaying with tail_tau) follows, positive while RAMP is still short of the level.

`timescale 1ns/1ps

module khabit_buffer_model;

  real slew_rate = 3.0;      // V/us
  real tau = 0.01;           // us
  real tail_ratio = 0.0;
  real tail_tau = 0.3;       // us

  function real linear_range();
    return slew_rate * tau;
  endfunction

  function real slew_time(input real step);
    return (step > linear_range()) ? (step - linear_range()) / slew_rate : 0.0;
  endfunction

  // main error e(t), RAMP = new level - e(t), for a rising step
  function real error(input real step, input real t);
    if (t < slew_time(step)) return step - slew_rate * t;
    return ((step < linear_range()) ? step : linear_range()) * $exp(-(t - slew_time(step)) / tau);
  endfunction

  // time at which the main error falls to a given level
  function real time_to(input real step, input real remaining);
    real start;
    if (remaining >= step) return 0.0;
    if (remaining >= linear_range()) return (step - remaining) / slew_rate;
    start = (step < linear_range()) ? step : linear_range();
    return slew_time(step) + tau * $ln(start / remaining);
  endfunction

  function real tail(input real step);
    return tail_ratio * step;
  endfunction

endmodule
