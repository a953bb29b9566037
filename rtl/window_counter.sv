`timescale 1ns / 1ps

module window_counter #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic [WIDTH-1:0] length,
    input  logic [WIDTH-1:0] count,
    output logic             done,
    output logic [WIDTH-1:0] edges
);

  logic [WIDTH-1:0] base, remaining;
  logic             running;

  // FB edges over length reference cycles; start restarts a window in progress
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      base      <= '0;
      remaining <= '0;
      running   <= 1'b0;
      done      <= 1'b0;
      edges     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        base      <= count;
        remaining <= length;
        running   <= (length != '0);
      end else if (running) begin
        if (remaining == WIDTH'(1)) begin
          running <= 1'b0;
          done    <= 1'b1;
          edges   <= count - base;
        end
        remaining <= remaining - 1'b1;
      end
    end
  end

endmodule
