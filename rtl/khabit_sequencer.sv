// Sequencer for a column slice of KHABIT blocks, one pixel of each block per conversion.
// In TEST it forces each row's input node to its code through the autozero path; in normal
// mode it resets, autozeroes and integrates the selected pixel and keeps the other three in
// reset until the conversion ends. It then walks the eight Gray bit planes, with BITX set one
// clock ahead of each RAMP step, and reads every row's latch onto the column between planes,
// so DOUT carries one bit a row and plane, MSB plane first.
// Reset holds every autozero switch closed and every latch cleared, so no node floats.

`timescale 1ns/1ps

module khabit_sequencer #(
  parameter int ROWS = 4,
  parameter int STEP_CYCLES = 16,
  parameter int GAP_CYCLES = 24,
  parameter int SETTLE_CYCLES = 32,
  parameter int AZ_CYCLES = 32,
  parameter int AZ_FALL_CYCLES = 4,
  parameter logic [7:0] RESET_CODE = 8'd230
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              test,
  input  logic              start,
  input  logic [8*ROWS-1:0] force_codes,
  input  logic [1:0]        pixel,
  input  logic [15:0]       integ_cycles,
  input  logic              colbit,
  output logic [7:0]        dac,
  output logic              bitx,
  output logic [3:0]        sel,
  output logic [3:0]        rstb,
  output logic [3:0]        wen,
  output logic [3:0]        clr,
  output logic [3:0]        rsel,
  output logic              pre_n,
  output logic [ROWS-1:0]   az,
  output logic [ROWS-1:0]   rdb,
  output logic              dout,
  output logic              dvalid,
  output logic              busy
);

  typedef enum logic [2:0] {
    IDLE,
    FORCE,
    RESET,
    INTEGRATE,
    GAP,
    STEP,
    DONE
  } state_t;

  localparam int ROW_BITS = (ROWS > 1) ? $clog2(ROWS) : 1;

  // gap schedule, in cycles from the end of a plane's last step
  localparam int GAP_WEN_OFF = 4;
  localparam int GAP_READ = 5;
  localparam int READ_CYCLES = 4;
  localparam int READ_SAMPLE = 2;
  localparam int GAP_CLEAR = GAP_READ + ROWS * READ_CYCLES;
  localparam int GAP_CLEAR_END = GAP_CLEAR + 2;

  state_t state;
  logic [15:0] cycle;
  logic [ROW_BITS-1:0] row;
  logic [2:0] plane;
  logic [6:0] index;
  logic first_gap;
  logic last_plane_done;
  logic [1:0] pix;

  // boundary (2i + 1) 2^k of plane k
  function automatic logic [7:0] boundary(input logic [2:0] k, input logic [6:0] i);
    logic [8:0] value;
    value = ({2'b00, i} << 1 | 9'd1) << k;
    return value[7:0];
  endfunction

  function automatic logic [7:0] force_code(input logic [ROW_BITS-1:0] r);
    return force_codes[8*r +: 8];
  endfunction

  logic [6:0] plane_steps;
  assign plane_steps = 7'((8'd1 << (3'd7 - plane)) - 8'd1);

  logic [15:0] force_row_cycles;
  assign force_row_cycles = 16'(SETTLE_CYCLES + AZ_CYCLES + AZ_FALL_CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cycle <= '0;
      row <= '0;
      plane <= 3'd7;
      index <= '0;
      first_gap <= 1'b1;
      last_plane_done <= 1'b0;
      pix <= '0;
      dac <= '0;
      bitx <= 1'b0;
      sel <= '0;
      rstb <= '1;
      wen <= '0;
      clr <= '1;
      rsel <= '0;
      pre_n <= 1'b0;
      az <= '1;
      rdb <= '1;
      dout <= 1'b0;
      dvalid <= 1'b0;
      busy <= 1'b0;
    end else begin
      dvalid <= 1'b0;

      // static test pin: select open, every photodiode held at VRST
      if (test) begin
        sel <= '0;
        rstb <= '0;
      end

      case (state)
        IDLE: begin
          if (!test) begin
            sel <= '0;
            rstb <= '1;
          end
          if (start) begin
            busy <= 1'b1;
            az <= '0;
            clr <= '0;
            pix <= pixel;
            cycle <= '0;
            row <= '0;
            plane <= 3'd7;
            index <= '0;
            first_gap <= 1'b1;
            last_plane_done <= 1'b0;
            if (test) begin
              state <= FORCE;
              dac <= force_code('0);
            end else begin
              state <= RESET;
              dac <= RESET_CODE;
              sel[pixel] <= 1'b1;
              rstb <= '0;
            end
          end
        end

        // DAC to the row's code, settle, autozero, let the switch open
        FORCE: begin
          cycle <= cycle + 16'd1;
          if (cycle == 16'(SETTLE_CYCLES - 1)) az[row] <= 1'b1;
          if (cycle == 16'(SETTLE_CYCLES + AZ_CYCLES - 1)) az[row] <= 1'b0;
          if (cycle == force_row_cycles - 16'd1) begin
            cycle <= '0;
            if (row == ROW_BITS'(ROWS - 1)) begin
              state <= GAP;
              row <= '0;
            end else begin
              row <= row + 1'b1;
              dac <= force_code(row + 1'b1);
            end
          end
        end

        // normal mode: pixel and SN reset at the reset code, offset stored with reset released
        RESET: begin
          cycle <= cycle + 16'd1;
          if (cycle == 16'(SETTLE_CYCLES - 1)) az <= '1;
          if (cycle == 16'(SETTLE_CYCLES + AZ_CYCLES / 2 - 1)) rstb[pix] <= 1'b1;
          if (cycle == 16'(SETTLE_CYCLES + AZ_CYCLES - 1)) az <= '0;
          if (cycle == force_row_cycles - 16'd1) begin
            cycle <= '0;
            state <= INTEGRATE;
          end
        end

        INTEGRATE: begin
          cycle <= cycle + 16'd1;
          if (cycle >= integ_cycles) begin
            cycle <= '0;
            state <= GAP;
          end
        end

        // top-range bit, WEN off, next plane's first boundary, row reads, clear, WEN on
        GAP: begin
          cycle <= cycle + 16'd1;
          if (cycle == 16'(GAP_WEN_OFF)) wen <= '0;
          if (cycle == 16'(GAP_READ) && !last_plane_done) dac <= boundary(plane, 7'd0);

          if (!first_gap && cycle >= 16'(GAP_READ) && cycle < 16'(GAP_CLEAR)) begin
            case ((cycle - 16'(GAP_READ)) % READ_CYCLES)
              0: begin
                pre_n <= 1'b1;
                rsel[pix] <= 1'b1;
                rdb[row] <= 1'b0;
              end
              READ_SAMPLE: begin
                dout <= colbit;
                dvalid <= 1'b1;
              end
              READ_CYCLES - 1: begin
                rdb[row] <= 1'b1;
                rsel[pix] <= 1'b0;
                pre_n <= 1'b0;
                row <= row + 1'b1;
              end
              default: ;
            endcase
          end

          if (cycle == 16'(GAP_CLEAR)) clr[pix] <= 1'b1;
          if (cycle == 16'(GAP_CLEAR_END)) begin
            clr[pix] <= 1'b0;
            bitx <= 1'b0;
          end
          if (cycle == 16'(GAP_CYCLES - 1)) begin
            cycle <= '0;
            row <= '0;
            first_gap <= 1'b0;
            if (last_plane_done) begin
              state <= DONE;
            end else begin
              state <= STEP;
              wen[pix] <= 1'b1;
              index <= '0;
            end
          end
        end

        // one RAMP step; BITX takes the bit of the range above this boundary one clock early
        STEP: begin
          cycle <= cycle + 16'd1;
          if (cycle == 16'(STEP_CYCLES - 2)) bitx <= ~index[0];
          if (cycle == 16'(STEP_CYCLES - 1)) begin
            cycle <= '0;
            if (index == plane_steps) begin
              state <= GAP;
              if (plane == 3'd0) last_plane_done <= 1'b1;
              else plane <= plane - 3'd1;
            end else begin
              index <= index + 7'd1;
              dac <= boundary(plane, index + 7'd1);
            end
          end
        end

        DONE: begin
          busy <= 1'b0;
          if (!test) begin
            sel <= '0;
            rstb <= '1;
          end
          if (!start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
