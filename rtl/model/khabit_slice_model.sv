// Behavioural four-row slice for the sequencer's logic bench, driven by the sequencer's ports.

`timescale 1ns/1ps

module khabit_slice_model #(
  parameter int ROWS = 4,
  parameter int PIXELS = 4
) (
  input  logic [7:0]        dac,
  input  logic              bitx,
  input  logic [PIXELS-1:0] sel,
  input  logic [PIXELS-1:0] rstb,
  input  logic [PIXELS-1:0] wen,
  input  logic [PIXELS-1:0] clr,
  input  logic [PIXELS-1:0] rsel,
  input  logic              pre_n,
  input  logic [ROWS-1:0]   az,
  input  logic [ROWS-1:0]   rdb,
  input  logic              busy,
  output logic              colbit
);

  localparam real VREFL = 1.2;
  localparam real LSB = 1.0 / 256.0;
  localparam real READ_NS = 60.0;
  localparam real PRECHARGE_NS = 20.0;
  localparam int MESSAGES = 10;

  // The autozero pedestal at its designed centre keeps SN off the tap it was stored at, so a
  // forced code c decodes to c rather than to a tie at boundary c.
  real pedestal = 1.0e-3;

  // light drop of each photodiode over its integration, set by the bench
  real light [0:ROWS*PIXELS-1];

  integer violations = 0;

  khabit_buffer_model buffer ();
  khabit_comparator_model comparator ();

  task automatic set_light(input int row, input int pixel, input real drop);
    light[row * PIXELS + pixel] = drop;
  endtask

  task automatic violation(input string text);
    violations++;
    if (violations <= MESSAGES) $display("rule violation at %0.3f us: %s", $realtime / 1000.0, text);
  endtask

  // RAMP from the DAC code
  real ramp = VREFL;
  real ramp_from = VREFL;
  logic ramp_known = 1'b0;
  event ramp_moved;

  always @(dac) begin
    if ($isunknown(dac)) begin
      ramp_known = 1'b0;
    end else begin
      ramp_from = ramp_known ? ramp : VREFL + dac * LSB;
      ramp = VREFL + dac * LSB;
      ramp_known = 1'b1;
    end
    -> ramp_moved;
  end

  // Time from the code change to the flip: the buffer slews and settles towards the new level,
  // and the comparator integrates its overdrive once RAMP has passed SN.
  function automatic real decision_ns(input real from, input real to, input real sn);
    real step, overdrive, crossing;
    step = (to > from) ? to - from : from - to;
    overdrive = (to > sn) ? to - sn : sn - to;
    crossing = ((from - sn) * (to - sn) < 0.0) ? buffer.time_to(step, overdrive) : 0.0;
    return 1.0e3 * (crossing + comparator.delay(overdrive * 1.0e3));
  endfunction

  // comparators; WR is high, so the latches are transparent, while SN is above RAMP
  logic [ROWS-1:0] wr = '0;

  for (genvar r = 0; r < ROWS; r++) begin : row
    real sn = 0.0;
    logic sn_known = 1'b0;
    logic in_autozero = 1'b0;
    logic target;
    int ticket = 0;
    int arrived = 0;

    always @(ramp_moved or az[r]) begin
      int selected;
      real drop, overdrive;

      if (az[r] !== 1'b0) begin
        // in its autozero loop OUT sits at the trip, so WR is undefined
        ticket++;
        wr[r] = 1'bx;
        in_autozero = (az[r] === 1'b1);
        sn_known = 1'b0;
      end else begin
        // SN keeps RAMP plus the pedestal, less the light of the selected photodiode
        if (in_autozero) begin
          in_autozero = 1'b0;
          selected = 0;
          drop = 0.0;
          for (int p = 0; p < PIXELS; p++) begin
            if (sel[p] === 1'b1) begin
              selected++;
              drop = light[r * PIXELS + p];
            end
          end
          sn = ramp + pedestal - drop;
          sn_known = ramp_known && !$isunknown(sel) && selected <= 1;
        end

        ticket++;
        overdrive = ramp - sn;
        if (!ramp_known || !sn_known || (overdrive < 1.0e-6 && overdrive > -1.0e-6)) begin
          wr[r] = 1'bx;
        end else if (wr[r] !== (overdrive < 0.0)) begin
          target = (overdrive < 0.0);
          arrived <= #(decision_ns(ramp_from, ramp, sn)) ticket;
        end
      end
    end

    always @(arrived) if (arrived == ticket) wr[r] = target;
  end

  // latches: transparent to BITX while WR and WEN<p>, cleared by CLR<p>
  logic [ROWS*PIXELS-1:0] latch;

  always @(wr or wen or clr or bitx) begin
    logic write;
    for (int r = 0; r < ROWS; r++) begin
      for (int p = 0; p < PIXELS; p++) begin
        write = wr[r] & wen[p];
        if (clr[p] === 1'b1) latch[r * PIXELS + p] = (write === 1'b0) ? 1'b0 : 1'bx;
        else if (clr[p] !== 1'b0) latch[r * PIXELS + p] = 1'bx;
        else if (write === 1'b1) latch[r * PIXELS + p] = bitx;
        else if (write !== 1'b0 && latch[r * PIXELS + p] !== bitx) latch[r * PIXELS + p] = 1'bx;
      end
    end
  end

  // column: precharged high, pulled low through RSEL<p> to a low RDB_r by a stored 1
  logic col;
  logic pull;

  always @(pre_n or rdb or rsel or latch) begin
    pull = 1'b0;
    for (int r = 0; r < ROWS; r++)
      for (int p = 0; p < PIXELS; p++)
        pull = pull | (~rdb[r] & rsel[p] & latch[r * PIXELS + p]);

    if (pre_n === 1'b0) col <= #(PRECHARGE_NS) 1'b1;
    else if (pre_n !== 1'b1) col <= #(PRECHARGE_NS) 1'bx;
    else if (pull === 1'b1) col <= #(READ_NS) 1'b0;
    else if (pull !== 1'b0) col <= #(READ_NS) 1'bx;
  end

  assign colbit = ~col;

  // Rules on the controls. Each is checked 1 ns after a change, once the sequencer's outputs
  // of that clock edge have all landed, and counted once when it starts to be broken. Unknown
  // controls count only against the select and pixel rules; elsewhere they reach DOUT as
  // unknown bits.
  logic [PIXELS-1:0] floating = '0;
  logic select_broken = 1'b0;

  always @(sel or rstb or busy) begin
    int selected;
    #1;
    selected = 0;
    for (int p = 0; p < PIXELS; p++) if (sel[p] === 1'b1) selected++;

    if (busy === 1'b1 && ($isunknown(sel) || selected > 1)) begin
      if (!select_broken) violation($sformatf("select %b while busy", sel));
      select_broken = 1'b1;
    end else begin
      select_broken = 1'b0;
    end

    for (int p = 0; p < PIXELS; p++) begin
      if (busy === 1'b1 && sel[p] !== 1'b1 && rstb[p] !== 1'b0) begin
        if (!floating[p]) violation($sformatf("pixel %0d neither converted nor in reset (SEL %b, RSTB %b)", p, sel, rstb));
        floating[p] = 1'b1;
      end else begin
        floating[p] = 1'b0;
      end
    end
  end

  logic [7:0] last_dac = '0;

  always @(dac) begin
    #1;
    if (!$isunknown({dac, last_dac}) && dac < last_dac && (|wen) === 1'b1)
      violation($sformatf("RAMP falls from code %0d to %0d with WEN %b", last_dac, dac, wen));
    last_dac = dac;
  end

  logic read_fight = 1'b0;
  logic double_read = 1'b0;

  always @(pre_n or rdb or rsel) begin
    int reading;
    #1;
    reading = 0;
    for (int r = 0; r < ROWS; r++) if (rdb[r] === 1'b0) reading++;

    if (pre_n === 1'b0 && reading > 0 && (|rsel) === 1'b1) begin
      if (!read_fight) violation($sformatf("precharge on during a read (RDB %b, RSEL %b)", rdb, rsel));
      read_fight = 1'b1;
    end else begin
      read_fight = 1'b0;
    end

    if (reading > 1) begin
      if (!double_read) violation($sformatf("rows read at once (RDB %b)", rdb));
      double_read = 1'b1;
    end else begin
      double_read = 1'b0;
    end
  end

  logic [PIXELS-1:0] clear_fight = '0;

  always @(clr or wen) begin
    #1;
    for (int p = 0; p < PIXELS; p++) begin
      if (clr[p] === 1'b1 && wen[p] === 1'b1) begin
        if (!clear_fight[p]) violation($sformatf("CLR and WEN of pixel %0d on together", p));
        clear_fight[p] = 1'b1;
      end else begin
        clear_fight[p] = 1'b0;
      end
    end
  end

endmodule
