`timescale 1ns / 1ps

// the preset-band command from lock: REF rising edges from the edge that samples the restart write to
// PRESET's rise, the band's change and CP_EN's rise (each output read half a period after its edge)
module preset_sequence;

  logic        ref_clk = 1'b0;
  logic        fb = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  address = 3'd2;
  logic [15:0] write_data = '0;
  logic        write_strobe = 1'b0;
  logic [15:0] read_data;
  logic [4:0]  band;
  logic        preset, cp_en, div_rst, start, lock;
  int          edge_count = 0, command = -1, preset_at = -1, band_at = -1, cp_en_at = -1;
  bit          cp_en_fell = 1'b0;

  zebra_logic dut (
      .REF(ref_clk), .RST_N(rst_n), .FB(fb), .ERRUP(1'b0), .ERRDN(1'b0), .REG_ADDR(address),
      .REG_WDATA(write_data), .REG_WE(write_strobe), .REG_RDATA(read_data), .BAND(band), .PRESET(preset),
      .CP_EN(cp_en), .DIV_RST(div_rst), .START(start), .LOCK(lock));

  always #2 ref_clk = ~ref_clk;

  // FB at the reference frequency, 1 ns after REF, once the divider is released: the search settles
  always @(posedge ref_clk) fb <= #1 !div_rst;
  always @(negedge ref_clk) fb <= #1 1'b0;

  always @(posedge ref_clk) edge_count <= edge_count + 1;

  always @(negedge ref_clk) begin
    if (command >= 0) begin
      if (preset_at < 0 && preset === 1'b1) preset_at = edge_count - 1 - command;
      if (band_at < 0 && band === 5'd21) band_at = edge_count - 1 - command;
      if (cp_en === 1'b0) cp_en_fell = 1'b1;
      if (cp_en_at < 0 && cp_en_fell && cp_en === 1'b1) cp_en_at = edge_count - 1 - command;
    end
  end

  // a register write between two falling edges; mark takes the rising edge between as the command
  task automatic write(input logic [2:0] where, input logic [15:0] value, input bit mark);
    @(negedge ref_clk);
    address = where;
    write_data = value;
    write_strobe = 1'b1;
    @(posedge ref_clk);
    if (mark) command = edge_count;
    @(negedge ref_clk);
    write_strobe = 1'b0;
    address = 3'd2;
  endtask

  initial begin
    repeat (4) @(negedge ref_clk);
    rst_n = 1'b1;
    fork
      wait (cp_en === 1'b1 && preset === 1'b0);
      begin
        #1ms;
        $display("preset_sequence_error = the loop does not close within 1 ms of reset");
        $finish;
      end
    join_any
    disable fork;
    repeat (8) @(negedge ref_clk);
    write(3'd1, 16'd21, 1'b0);
    // use_preset with enable, then the restart (a write with restart set may change no other field)
    write(3'd0, 16'h0005, 1'b0);
    write(3'd0, 16'h0007, 1'b1);
    fork
      wait (cp_en_at >= 0);
      begin
        #100us;
        $display("preset_sequence_error = CP_EN does not rise within 100 us of the command");
        $finish;
      end
    join_any
    disable fork;
    $display("command_to_preset = %0d", preset_at);
    $display("command_to_band = %0d", band_at);
    $display("command_to_cp_en = %0d", cp_en_at);
    $finish;
  end

endmodule
