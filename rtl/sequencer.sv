`timescale 1ns / 1ps

module sequencer #(
    parameter int WIDTH = 10,
    parameter int BIAS_CYCLES = 34000,    // 136 us: VSET within 0.5 mV 129 us after the supply at ss
    parameter int RAMP_CYCLES = 150,      // 600 ns: preset precharge to 1 mV takes 436 ns at ss
    parameter int RING_CYCLES = 64,       // 256 ns: VRING settles 1.85 ns after START at ss, buffers in 10 ns
    parameter int STEP_CYCLES = 96,       // 384 ns: a code step settles to 0.1 % in 150 ns at ss
    parameter int PRESET_CYCLES = 150,    // precharge; the loop itself follows the last of a band change
    parameter int DIV_RST_CYCLES = 4,
    parameter int SEARCH_LENGTH = 256,    // 0.4 % a count against an 8 % band step at ss
    parameter int TOLERANCE = 19,         // counts: worst fine half-range less 3 % drift, less one count
    parameter int TRIES = 3
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             enable,
    input  logic             restart,
    input  logic             use_preset,
    input  logic [4:0]       preset_band,
    input  logic [WIDTH-1:0] count,
    output logic [4:0]       band,
    output logic             preset,
    output logic             cp_en,
    output logic             div_rst,
    output logic             start,
    output logic             cal_done,
    output logic             cal_fail,
    output logic             ring_dead,
    output logic             restart_pending,
    output logic [4:0]       band_found
);

  typedef enum logic [3:0] {
    OFF,
    BIAS,
    RAMP,
    RING,
    CHECK,
    STEP,
    COUNT,
    SETTLE,
    TRACK,
    DEAD,
    FAIL
  } state_t;

  localparam int TARGET = SEARCH_LENGTH;
  localparam logic [4:0] MIDDLE = 5'd16;
  // the ring is checked in its fastest band, which runs whenever the ring does
  localparam logic [4:0] CHECK_BAND = 5'd0;

  state_t           state;
  logic [15:0]      wait_count;
  logic [1:0]       tries;
  logic [2:0]       search_step;
  logic [4:0]       code;
  logic [WIDTH-1:0] slow_edges;
  logic             slow_seen;
  logic [3:0]       pulse;
  logic             window_start, window_done;
  logic [WIDTH-1:0] window_edges;
  logic             faster;
  logic [WIDTH:0]   own_error, slow_error, chosen_error;
  logic [4:0]       kept, chosen;
  logic             use_slow, ring_running;

  window_counter #(.WIDTH(WIDTH)) window (
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .start  (window_start),
      .length (WIDTH'(SEARCH_LENGTH)),
      .count  (count),
      .done   (window_done),
      .edges  (window_edges)
  );

  assign window_start = (state == RING || state == STEP) && wait_count == '0;
  assign ring_running = !(state == OFF || state == BIAS || state == RAMP || state == DEAD);
  assign faster = window_edges > WIDTH'(TARGET);

  function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] edges);
    return edges > WIDTH'(TARGET) ? (WIDTH + 1)'(edges - WIDTH'(TARGET))
                                   : (WIDTH + 1)'(WIDTH'(TARGET) - edges);
  endfunction

  assign own_error  = distance(window_edges);
  assign slow_error = distance(slow_edges);

  // the last trial dropped as too slow is always the final code plus one
  assign kept         = faster ? band : code;
  assign use_slow     = slow_seen && code != 5'd31 && slow_error < own_error;
  assign chosen       = use_slow ? code + 1'b1 : code;
  assign chosen_error = use_slow ? slow_error : own_error;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= OFF;
      wait_count  <= '0;
      tries       <= '0;
      search_step <= '0;
      code        <= '0;
      slow_edges  <= '0;
      slow_seen   <= 1'b0;
      pulse       <= '0;
      band        <= CHECK_BAND;
      preset      <= 1'b0;
      cp_en       <= 1'b0;
      div_rst     <= 1'b1;
      start       <= 1'b1;
      cal_done    <= 1'b0;
      cal_fail    <= 1'b0;
      ring_dead   <= 1'b0;
      restart_pending <= 1'b0;
      band_found  <= '0;
    end else begin
      if (wait_count != '0) wait_count <= wait_count - 1'b1;
      if (pulse != '0) pulse <= pulse - 1'b1;
      div_rst <= (pulse > 4'd1) || state == OFF || state == BIAS || state == RAMP || state == DEAD
                 || (state == RING && wait_count != '0);

      // the bias wait is never cut short: a restart while disabled or waiting is held until the wait
      // ends, where the sequence it asks for begins anyway
      if (restart && (!enable || state == OFF || state == BIAS)) restart_pending <= 1'b1;

      if (!enable) begin
        state   <= OFF;
        preset  <= 1'b0;
        cp_en   <= 1'b0;
        start   <= 1'b1;
        div_rst <= 1'b1;
        band    <= CHECK_BAND;
        pulse   <= '0;
      end else if (restart && state != OFF && state != BIAS) begin
        cal_done  <= 1'b0;
        cal_fail  <= 1'b0;
        ring_dead <= 1'b0;
        cp_en     <= 1'b0;
        preset    <= 1'b1;
        tries     <= '0;
        if (use_preset && ring_running) begin
          // the ring is running: precharge with the preset band and close the loop
          state      <= SETTLE;
          band       <= preset_band;
          band_found <= preset_band;
          pulse      <= 4'(DIV_RST_CYCLES + 1);
          div_rst    <= 1'b1;
          wait_count <= 16'(PRESET_CYCLES);
        end else begin
          state      <= RAMP;
          start      <= 1'b1;
          div_rst    <= 1'b1;
          band       <= CHECK_BAND;
          wait_count <= 16'(RAMP_CYCLES);
        end
      end else begin
        case (state)
          OFF: begin
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
            ring_dead  <= 1'b0;
            tries      <= '0;
            state      <= BIAS;
            wait_count <= 16'(BIAS_CYCLES);
          end

          BIAS:
          if (wait_count == '0) begin
            restart_pending <= 1'b0;
            state      <= RAMP;
            preset     <= 1'b1;
            wait_count <= 16'(RAMP_CYCLES);
          end

          RAMP:
          if (wait_count == '0) begin
            state      <= RING;
            start      <= 1'b0;
            wait_count <= 16'(RING_CYCLES);
          end

          // the window starts as the divider is released
          RING: if (wait_count == '0) state <= CHECK;

          CHECK:
          if (window_done) begin
            if (window_edges >= WIDTH'(SEARCH_LENGTH / 2)) begin
              tries       <= '0;
              search_step <= '0;
              slow_seen   <= 1'b0;
              if (use_preset) begin
                state      <= SETTLE;
                band       <= preset_band;
                band_found <= preset_band;
                wait_count <= 16'(STEP_CYCLES);
              end else begin
                state      <= STEP;
                code       <= '0;
                band       <= MIDDLE;
                wait_count <= 16'(STEP_CYCLES);
              end
            end else if (tries == 2'(TRIES - 1)) begin
              state     <= DEAD;
              ring_dead <= 1'b1;
              preset    <= 1'b0;
              start     <= 1'b1;
            end else begin
              tries      <= tries + 1'b1;
              state      <= RAMP;
              start      <= 1'b1;
              wait_count <= 16'(RAMP_CYCLES);
            end
          end

          STEP: if (wait_count == '0) state <= COUNT;

          // five binary steps, frequency falling as the code rises, then the final code's own window
          COUNT:
          if (window_done) begin
            if (search_step < 3'd5) begin
              if (!faster) begin
                slow_edges <= window_edges;
                slow_seen  <= 1'b1;
              end
              code        <= kept;
              search_step <= search_step + 1'b1;
              band        <= search_step == 3'd4 ? kept : kept | (5'd8 >> search_step);
              state       <= STEP;
              wait_count  <= 16'(STEP_CYCLES);
            end else begin
              cal_done     <= 1'b1;
              band         <= chosen;
              band_found   <= chosen;
              if (chosen_error > (WIDTH + 1)'(TOLERANCE)) begin
                state    <= FAIL;
                cal_fail <= 1'b1;
              end else begin
                state      <= SETTLE;
                wait_count <= 16'(use_slow ? STEP_CYCLES : 1);
              end
            end
          end

          SETTLE:
          if (wait_count == '0) begin
            state  <= TRACK;
            preset <= 1'b0;
            cp_en  <= 1'b1;
          end

          TRACK, DEAD, FAIL: ;

          default: state <= OFF;
        endcase
      end
    end
  end

endmodule
