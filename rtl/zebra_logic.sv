`timescale 1ns / 1ps

module zebra_logic (
    input  logic        REF,
    input  logic        RST_N,
    input  logic        FB,
    input  logic        ERRUP,
    input  logic        ERRDN,
    input  logic [2:0]  REG_ADDR,
    input  logic [15:0] REG_WDATA,
    input  logic        REG_WE,
    output logic [15:0] REG_RDATA,
    output logic [4:0]  BAND,
    output logic        PRESET,
    output logic        CP_EN,
    output logic        DIV_RST,
    output logic        START,
    output logic        LOCK
);

  localparam int WIDTH = 10;

  logic             rst_n, rst_meta;
  logic [WIDTH-1:0] gray, count;
  logic             enable, restart, use_preset;
  logic [4:0]       preset_band, band_found, error_limit;
  logic [7:0]       clear_cycles;
  logic [9:0]       count_length;
  logic             cal_done, cal_fail, ring_dead, restart_pending;

  // reset asserted at once, released on REF
  always_ff @(posedge REF or negedge RST_N) begin
    if (!RST_N) begin
      rst_meta <= 1'b0;
      rst_n    <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_n    <= rst_meta;
    end
  end

  fb_counter #(.WIDTH(WIDTH)) fb_count (
      .fb   (FB),
      .rst_n(rst_n),
      .gray (gray)
  );

  count_sync #(.WIDTH(WIDTH)) sync (
      .ref_clk(REF),
      .rst_n  (rst_n),
      .gray   (gray),
      .count  (count)
  );

  registers regs (
      .ref_clk     (REF),
      .rst_n       (rst_n),
      .address     (REG_ADDR),
      .write_data  (REG_WDATA),
      .write_strobe(REG_WE),
      .read_data   (REG_RDATA),
      .lock        (LOCK),
      .cal_done    (cal_done),
      .cal_fail    (cal_fail),
      .ring_dead   (ring_dead),
      .restart_pending(restart_pending),
      .band_found  (band_found),
      .enable      (enable),
      .restart     (restart),
      .use_preset  (use_preset),
      .preset_band (preset_band),
      .clear_cycles(clear_cycles),
      .error_limit (error_limit),
      .count_length(count_length)
  );

  sequencer #(.WIDTH(WIDTH)) control (
      .ref_clk    (REF),
      .rst_n      (rst_n),
      .enable     (enable),
      .restart    (restart),
      .use_preset (use_preset),
      .preset_band(preset_band),
      .count      (count),
      .band       (BAND),
      .preset     (PRESET),
      .cp_en      (CP_EN),
      .div_rst    (DIV_RST),
      .start      (START),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail),
      .ring_dead  (ring_dead),
      .restart_pending(restart_pending),
      .band_found (band_found)
  );

  lock_detector #(.WIDTH(WIDTH)) lock_detect (
      .ref_clk     (REF),
      .rst_n       (rst_n),
      .active      (CP_EN),
      .errup       (ERRUP),
      .errdn       (ERRDN),
      .count       (count),
      .clear_cycles(clear_cycles),
      .error_limit (error_limit),
      .count_length(count_length),
      .lock        (LOCK)
  );

endmodule
