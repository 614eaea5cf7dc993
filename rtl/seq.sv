// Wake and stimulation sequencer of the recording channel.
// A wake request powers the channel up through BIAS, INIT, RESTORE and SETTLE into RECORD, and a rising edge of
// stim_req in RECORD runs a biphasic pulse followed by DISCHARGE and SETTLE. hold rises a cycle before en_amp
// falls, stim_en falls a cycle before en_amp and dis rise, and dis falls a cycle before hold is released.
// Edges that share a clock (BIAS to INIT, the start of STIM_POS, the end of DISCHARGE) come while INIT sets
// vx or hold keeps ota_fb off it. Once a sequence has started it always runs to the end of SETTLE, and only
// then goes to RECORD or OFF, so a request in the wrong mode never leaves the electrode half discharged.
`timescale 1ns / 1ps

module seq #(
    parameter int unsigned BIAS_CYCLES      = 5,   // 50 us at 100 kHz
    parameter int unsigned INIT_CYCLES      = 15,  // 150 us
    parameter int unsigned RESTORE_CYCLES   = 30,  // 300 us
    parameter int unsigned SETTLE_CYCLES    = 20,  // 200 us
    parameter int unsigned STIM_CYCLES      = 25,  // 250 us each phase
    parameter int unsigned DISCHARGE_CYCLES = 50   // 500 us
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    input  logic stim_req,
    output logic en_bias,
    output logic en_amp,
    output logic init,
    output logic hold,
    output logic fast,
    output logic dis,
    output logic stim_en,
    output logic stim_ph,
    output logic ready
);

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    INIT,
    INIT_END,      // init falls before hold and dis rise
    RESTORE,
    RESTORE_END,   // dis falls before hold is released
    SETTLE,
    RECORD,
    STIM_START,    // hold rises before en_amp falls
    STIM_POS,
    STIM_NEG,
    STIM_END,      // stim_en falls before en_amp and dis rise
    DISCHARGE,
    DISCHARGE_END, // dis falls before hold is released
    OFF_START      // hold rises before en_amp falls
  } mode_t;

  // Counter as wide as the longest duration needs
  localparam int unsigned LONGEST_A = BIAS_CYCLES > INIT_CYCLES ? BIAS_CYCLES : INIT_CYCLES;
  localparam int unsigned LONGEST_B = RESTORE_CYCLES > SETTLE_CYCLES ? RESTORE_CYCLES : SETTLE_CYCLES;
  localparam int unsigned LONGEST_C = STIM_CYCLES > DISCHARGE_CYCLES ? STIM_CYCLES : DISCHARGE_CYCLES;
  localparam int unsigned LONGEST_AB = LONGEST_A > LONGEST_B ? LONGEST_A : LONGEST_B;
  localparam int unsigned LONGEST = LONGEST_AB > LONGEST_C ? LONGEST_AB : LONGEST_C;
  localparam int unsigned COUNT_BITS = LONGEST > 2 ? $clog2(LONGEST) : 1;

  if (BIAS_CYCLES == 0 || INIT_CYCLES == 0 || RESTORE_CYCLES == 0 || SETTLE_CYCLES == 0 ||
      STIM_CYCLES == 0 || DISCHARGE_CYCLES == 0) begin : zero_duration
    $fatal(1, "every duration must be at least one cycle");
  end

  mode_t mode, mode_next;
  logic [COUNT_BITS-1:0] count, count_next;

  // Input synchronisers
  logic [1:0] wake_sync, stim_sync;
  logic stim_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wake_sync <= '0;
      stim_sync <= '0;
      stim_last <= 1'b0;
    end else begin
      wake_sync <= {wake_sync[0], wake};
      stim_sync <= {stim_sync[0], stim_req};
      stim_last <= stim_sync[1];
    end
  end

  logic wake_level, stim_edge;
  assign wake_level = wake_sync[1];
  assign stim_edge  = stim_sync[1] & ~stim_last;

  // Next mode
  function automatic logic [COUNT_BITS-1:0] cycles(input int unsigned n);
    return COUNT_BITS'(n - 1);
  endfunction

  always_comb begin
    mode_next  = mode;
    count_next = (count == 0) ? '0 : count - 1'b1;

    case (mode)
      OFF:
        if (wake_level) begin
          mode_next  = BIAS;
          count_next = cycles(BIAS_CYCLES);
        end
      BIAS:
        if (count == 0) begin
          mode_next  = INIT;
          count_next = cycles(INIT_CYCLES);
        end
      INIT:
        if (count == 0) mode_next = INIT_END;
      INIT_END: begin
        mode_next  = RESTORE;
        count_next = cycles(RESTORE_CYCLES);
      end
      RESTORE:
        if (count == 0) mode_next = RESTORE_END;
      RESTORE_END: begin
        mode_next  = SETTLE;
        count_next = cycles(SETTLE_CYCLES);
      end
      SETTLE:
        if (count == 0) begin
          if (wake_level) mode_next = RECORD;
          else mode_next = OFF_START;
        end
      RECORD:
        if (!wake_level) mode_next = OFF_START;
        else if (stim_edge) mode_next = STIM_START;
      STIM_START: begin
        mode_next  = STIM_POS;
        count_next = cycles(STIM_CYCLES);
      end
      STIM_POS:
        if (count == 0) begin
          mode_next  = STIM_NEG;
          count_next = cycles(STIM_CYCLES);
        end
      STIM_NEG:
        if (count == 0) mode_next = STIM_END;
      STIM_END: begin
        mode_next  = DISCHARGE;
        count_next = cycles(DISCHARGE_CYCLES);
      end
      DISCHARGE:
        if (count == 0) mode_next = DISCHARGE_END;
      DISCHARGE_END: begin
        mode_next  = SETTLE;
        count_next = cycles(SETTLE_CYCLES);
      end
      OFF_START:
        mode_next = OFF;
      default:
        mode_next = OFF_START;
    endcase
  end

  // Controls of each mode
  typedef struct packed {
    logic en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready;
  } controls_t;

  function automatic controls_t controls_of(input mode_t m);
    case (m)
      OFF:           return '{0, 0, 0, 1, 0, 0, 0, 0, 0};
      BIAS:          return '{1, 0, 0, 1, 1, 0, 0, 0, 0};
      INIT:          return '{1, 1, 1, 0, 1, 0, 0, 0, 0};
      INIT_END:      return '{1, 1, 0, 0, 1, 0, 0, 0, 0};
      RESTORE:       return '{1, 1, 0, 1, 1, 1, 0, 0, 0};
      RESTORE_END:   return '{1, 1, 0, 1, 1, 0, 0, 0, 0};
      SETTLE:        return '{1, 1, 0, 0, 1, 0, 0, 0, 0};
      RECORD:        return '{1, 1, 0, 0, 0, 0, 0, 0, 1};
      STIM_START:    return '{1, 1, 0, 1, 0, 0, 0, 1, 0};
      STIM_POS:      return '{1, 0, 0, 1, 0, 0, 1, 1, 0};
      STIM_NEG:      return '{1, 0, 0, 1, 0, 0, 1, 0, 0};
      STIM_END:      return '{1, 0, 0, 1, 0, 0, 0, 0, 0};
      DISCHARGE:     return '{1, 1, 0, 1, 0, 1, 0, 0, 0};
      DISCHARGE_END: return '{1, 1, 0, 1, 1, 0, 0, 0, 0};
      OFF_START:     return '{1, 1, 0, 1, 0, 0, 0, 0, 0};
      default:       return '{0, 0, 0, 1, 0, 0, 0, 0, 0};
    endcase
  endfunction

  // State and registered controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mode  <= OFF;
      count <= '0;
      {en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready} <= controls_of(OFF);
    end else begin
      mode  <= mode_next;
      count <= count_next;
      {en_bias, en_amp, init, hold, fast, dis, stim_en, stim_ph, ready} <= controls_of(mode_next);
    end
  end

endmodule
