`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] read_data;
  logic [4:0]  band;
  logic        preset, cp_en, div_rst, start, lock;
  int          unknown_bits = 0;
  logic [25:0] seen = '0;

  zebra_logic dut (
      .REF      (ref_clk),
      .RST_N    (rst_n),
      .FB       (1'b0),
      .ERRUP    (1'b0),
      .ERRDN    (1'b0),
      .REG_ADDR (3'd2),
      .REG_WDATA(16'd0),
      .REG_WE   (1'b0),
      .REG_RDATA(read_data),
      .BAND     (band),
      .PRESET   (preset),
      .CP_EN    (cp_en),
      .DIV_RST  (div_rst),
      .START    (start),
      .LOCK     (lock)
  );

  always #2 ref_clk = ~ref_clk;

  // every output bit, checked on each falling edge from the first rising edge in reset on
  initial begin
    @(posedge ref_clk);
    repeat (4) begin
      @(negedge ref_clk);
      check();
    end
    rst_n = 1'b1;
    repeat (2000) begin
      @(negedge ref_clk);
      check();
    end
    for (int bit_index = 0; bit_index < 26; bit_index++) unknown_bits += seen[bit_index];
    $display("reset_unknown_bits = %0d", unknown_bits);
    $display("reset_test_complete");
    $finish;
  end

  task automatic check();
    logic [25:0] outputs;
    outputs = {read_data, band, preset, cp_en, div_rst, start, lock};
    for (int bit_index = 0; bit_index < 26; bit_index++) begin
      if ($isunknown(outputs[bit_index])) seen[bit_index] = 1'b1;
    end
  endtask

endmodule
