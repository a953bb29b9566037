`timescale 1ns / 1ps

module fb_counter #(
    parameter int WIDTH = 10
) (
    input  logic             fb,
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;

  // one bit of the gray code moves on each FB edge, so REF can sample it at any time
  always_ff @(posedge fb or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 1'b1;
      gray  <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
    end
  end

endmodule
