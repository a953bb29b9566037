`timescale 1ns / 1ps

module lock_detector #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             active,
    input  logic             errup,
    input  logic             errdn,
    input  logic [WIDTH-1:0] count,
    input  logic [7:0]       clear_cycles,
    input  logic [4:0]       error_limit,
    input  logic [WIDTH-1:0] count_length,
    output logic             lock
);

  logic [1:0]       flags_meta, flags;
  logic             error_flag;
  logic [15:0]      history;
  logic [4:0]       errored;
  logic [7:0]       clear_run;
  logic             window_start, window_done, window_valid, count_good;
  logic [WIDTH-1:0] window_edges, difference;

  // ERRDN is launched from FB, asynchronous to REF while the loop acquires, so each flag passes two
  // registers on REF's falling edge, where it is steady in lock; the rule sees a cycle's flag one cycle late
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      flags_meta <= '0;
      flags      <= '0;
    end else begin
      flags_meta <= {errup, errdn};
      flags      <= flags_meta;
    end
  end
  assign error_flag = |flags;

  always_comb begin
    errored = '0;
    for (int cycle = 0; cycle < 16; cycle++) errored += 5'(history[cycle]);
  end

  // back-to-back count windows while active
  logic started;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) started <= 1'b0;
    else started <= active;
  end
  assign window_start = active && (!started || window_done);

  window_counter #(.WIDTH(WIDTH)) window (
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .start  (window_start),
      .length (count_length),
      .count  (count),
      .done   (window_done),
      .edges  (window_edges)
  );

  assign difference = window_edges - count_length;
  assign count_good = (difference == '0) || (difference == WIDTH'(1)) || (difference == {WIDTH{1'b1}});

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      history      <= '0;
      clear_run    <= '0;
      window_valid <= 1'b0;
      lock         <= 1'b0;
    end else if (!active) begin
      history      <= '0;
      clear_run    <= '0;
      window_valid <= 1'b0;
      lock         <= 1'b0;
    end else begin
      history   <= {history[14:0], error_flag};
      clear_run <= error_flag ? '0 : (clear_run == 8'hff ? clear_run : clear_run + 1'b1);

      if (window_done) window_valid <= count_good;

      // loss of lock
      if (lock) begin
        if (errored >= error_limit || (window_done && !count_good)) lock <= 1'b0;
      end else if (clear_run >= clear_cycles && window_valid && !error_flag) begin
        lock <= 1'b1;
      end
    end
  end

endmodule
