// Real-number model of a KHABIT block, run plane by plane as the sequencer drives it. For
// each plane the first boundary above the comparator's trip decides the latch: on time it
// stores the bit below that boundary, after BITX has moved it stores the bit above. TEST
// mode forces the trip to a tap plus its pedestal; the sweep sets an ideal input instead.

`timescale 1ns/1ps

module khabit_model_top;

  localparam int PLANES = 8;
  localparam int CODES = 256;
  localparam real BITX_LEAD_US = 1.875;
  localparam int RESET_CODE = 230;
  localparam int SWEEP_PER_LSB = 8;

  khabit_dac_model dac ();
  khabit_buffer_model buffer ();
  khabit_comparator_model comparator ();
  khabit_autozero_model autozero ();

  // The functions of the model are static: none waits or calls itself, and Icarus runs the
  // 64-block sweep about a third faster without a frame for every call.

  // time from the code change to the decision, for a rising step onto a boundary
  // The comparator starts integrating when RAMP crosses the trip; past the slew it sees the
  // overdrive approach with tau, which costs tau more, and the buffer's tail adds its area.
  function real decision_time(input real step, input real overdrive);
    real crossing, lag, overdrive_mv, tail_area;
    crossing = buffer.time_to(step, overdrive);
    lag = (overdrive < buffer.linear_range()) ? buffer.tau : 0.0;
    overdrive_mv = overdrive * 1.0e3;
    tail_area = buffer.tail(step) * 1.0e3 * buffer.tail_tau;
    return crossing + lag + comparator.delay_fixed + (comparator.charge + tail_area) / overdrive_mv;
  endfunction

  function int boundary(input int plane, input int index);
    return (2 * index + 1) << plane;
  endfunction

  function int plane_bit(input int plane, input real trip);
    int count, index;
    real overdrive, step;
    count = 1 << (PLANES - 1 - plane);

    // start a boundary below the estimate, then make sure that one is under the trip
    index = $rtoi($floor(((trip - dac.vrefl) / dac.lsb() / (1 << plane) - 1.0) / 2.0)) - 1;
    if (index < 0) index = 0;
    if (index > count) index = count;
    while (index > 0 && dac.tap(boundary(plane, index - 1)) > trip) index--;

    for (; index < count; index++) begin
      overdrive = dac.tap(boundary(plane, index)) - trip - comparator.noise() * 1.0e-3;
      if (overdrive > 0.0) begin
        // RAMP reached the first boundary in the gap, so the comparator has long decided
        // and the cleared latch keeps the bit below it
        if (index == 0) return 0;
        step = dac.tap(boundary(plane, index)) - dac.tap(boundary(plane, index - 1));
        if (decision_time(step, overdrive) < BITX_LEAD_US) return index % 2;
        return (index + 1) % 2;
      end
    end
    return count % 2;
  endfunction

  function int convert(input real trip);
    int gray, binary, bit_value;
    gray = 0;
    for (int plane = PLANES - 1; plane >= 0; plane--) gray |= plane_bit(plane, trip) << plane;

    binary = 0;
    bit_value = 0;
    for (int k = PLANES - 1; k >= 0; k--) begin
      bit_value ^= (gray >> k) & 1;
      binary |= bit_value << k;
    end
    return binary;
  endfunction

  // parameters, one "name value" a line
  task automatic read_params(input string path);
    int file, count, seen;
    reg [8*24-1:0] name;
    real value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    seen = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s %f\n", name, value);
      if (count != 2) $fatal(1, "model: unreadable line in %s", path);
      seen++;
      case (name)
        "vrefl": dac.vrefl = value;
        "vrefh": dac.vrefh = value;
        "unit_sigma": dac.unit_sigma = value;
        "slew_rate": buffer.slew_rate = value;
        "tau": buffer.tau = value;
        "tail_ratio": buffer.tail_ratio = value;
        "tail_tau": buffer.tail_tau = value;
        "delay_fixed": comparator.delay_fixed = value;
        "charge": comparator.charge = value;
        "noise_rms": comparator.noise_rms = value;
        "pedestal_0": autozero.pedestal_0 = value;
        "pedestal_128": autozero.pedestal_128 = value;
        "pedestal_255": autozero.pedestal_255 = value;
        "residue_sigma": autozero.residue_sigma = value;
        "ktc_rms": autozero.ktc_rms = value;
        default: $fatal(1, "model: unknown parameter %s", name);
      endcase
    end
    $fclose(file);
    if (seen != 15) $fatal(1, "model: %s has %0d parameters, expected 15", path, seen);
  endtask

  string params_path, levels_path, curve_path;
  int blocks, curve, dac_seed, code, points;
  real trip, input_v, block_offset;
  int forced [0:3] = '{20, 85, 170, 235};

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: +params= missing");
    if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "model: +levels= missing");
    if (!$value$plusargs("curve=%s", curve_path)) $fatal(1, "model: +curve= missing");
    if (!$value$plusargs("blocks=%d", blocks)) blocks = 64;
    read_params(params_path);
    dac.load(levels_path);

    dac_seed = 11;
    autozero.seed = 23;
    comparator.seed = 37;

    // TEST: SN forced from RAMP through the autozero path, a typical block
    foreach (forced[n]) begin
      trip = dac.tap(forced[n]) + (autozero.pedestal(forced[n]) + autozero.ktc()) * 1.0e-3;
      $display("code%0d = %0d", forced[n], convert(trip));
    end

    // imaging transfer: ideal input from 2 LSB below VREFL to 2 LSB above VREFH
    // The sweep is the static transfer, without noise, because at 8 inputs an LSB single
    // noisy samples would cross a transition and read as DNL.
    comparator.noise_rms = 0.0;
    autozero.ktc_rms = 0.0;
    curve = $fopen(curve_path, "w");
    if (curve == 0) $fatal(1, "model: cannot write %s", curve_path);
    $fdisplay(curve, "block,input_mv,code");
    points = (CODES + 4) * SWEEP_PER_LSB + 1;
    for (int block = 0; block < blocks; block++) begin
      dac.draw(dac_seed);
      block_offset = (autozero.pedestal(RESET_CODE) + autozero.residue()) * 1.0e-3;
      for (int n = 0; n < points; n++) begin
        input_v = dac.vrefl + (real'(n) / SWEEP_PER_LSB - 2.0) * dac.lsb();
        code = convert(input_v + block_offset);
        $fdisplay(curve, "%0d,%.4f,%0d", block, input_v * 1.0e3, code);
      end
    end
    $fclose(curve);
    $finish;
  end

endmodule
