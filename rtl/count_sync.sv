`timescale 1ns / 1ps

module count_sync #(
    parameter int WIDTH = 10
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] meta, stable;

  // sampled on REF's falling edge: in lock FB rises near REF's rising edge, half a period away
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
    end else begin
      meta   <= gray;
      stable <= meta;
    end
  end

  // gray to binary
  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : binary
    assign count[bit_index] = ^stable[WIDTH-1:bit_index];
  end

endmodule
