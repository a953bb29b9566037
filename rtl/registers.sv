`timescale 1ns / 1ps

module registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [2:0]  address,
    input  logic [15:0] write_data,
    input  logic        write_strobe,
    output logic [15:0] read_data,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        ring_dead,
    input  logic        restart_pending,
    input  logic [4:0]  band_found,
    output logic        enable,
    output logic        restart,
    output logic        use_preset,
    output logic [4:0]  preset_band,
    output logic [7:0]  clear_cycles,
    output logic [4:0]  error_limit,
    output logic [9:0]  count_length
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] PRESET_BAND = 3'd1;
  localparam logic [2:0] STATUS = 3'd2;
  localparam logic [2:0] LOCK_WINDOW = 3'd3;
  localparam logic [2:0] LOCK_COUNT = 3'd4;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b1;
      restart      <= 1'b0;
      use_preset   <= 1'b0;
      preset_band  <= 5'd16;
      clear_cycles <= 8'd64;
      error_limit  <= 5'd4;
      count_length <= 10'd64;
      read_data    <= '0;
    end else begin
      restart <= 1'b0;
      if (write_strobe) begin
        case (address)
          // a restart is a strobe: that write changes no other field
          CONTROL:
          if (write_data[1]) restart <= 1'b1;
          else begin
            enable     <= write_data[0];
            use_preset <= write_data[2];
          end
          PRESET_BAND: preset_band <= write_data[4:0];
          LOCK_WINDOW: begin
            clear_cycles <= write_data[7:0];
            error_limit  <= write_data[12:8];
          end
          LOCK_COUNT: count_length <= write_data[9:0];
          default: ;
        endcase
      end

      case (address)
        CONTROL:     read_data <= {13'd0, use_preset, 1'b0, enable};
        PRESET_BAND: read_data <= {11'd0, preset_band};
        STATUS:      read_data <= {3'd0, band_found, 3'd0, restart_pending, ring_dead, cal_fail, cal_done, lock};
        LOCK_WINDOW: read_data <= {3'd0, error_limit, clear_cycles};
        LOCK_COUNT:  read_data <= {6'd0, count_length};
        default:     read_data <= '0;
      endcase
    end
  end

endmodule
