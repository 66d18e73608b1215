module nakar_spi (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       sclk,
  input  logic       csn,
  input  logic       mosi,
  output logic       miso,
  output logic [6:0] address,
  output logic       write,
  output logic [7:0] write_data,
  input  logic [7:0] read_data
);

  logic [1:0]  sclk_sync, csn_sync, mosi_sync;
  logic        sclk_last;
  logic [4:0]  bits;
  logic [6:0]  shift_in;
  logic        reading, load;
  logic [7:0]  shift_out;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      sclk_sync <= '0;
      csn_sync <= '1;
      mosi_sync <= '0;
      sclk_last <= 1'b0;
    end else begin
      sclk_sync <= {sclk_sync[0], sclk};
      csn_sync <= {csn_sync[0], csn};
      mosi_sync <= {mosi_sync[0], mosi};
      sclk_last <= sclk_sync[1];
    end

  wire selected = !csn_sync[1];
  wire rise = selected && sclk_sync[1] && !sclk_last;
  wire fall = selected && !sclk_sync[1] && sclk_last;
  wire [7:0] frame = {shift_in, mosi_sync[1]};

  // frame in, read data out
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bits <= '0;
      shift_in <= '0;
      reading <= 1'b0;
      load <= 1'b0;
      shift_out <= '0;
      miso <= 1'b0;
      address <= '0;
      write <= 1'b0;
      write_data <= '0;
    end else begin
      write <= 1'b0;
      load <= 1'b0;

      if (!selected) begin
        bits <= '0;
        reading <= 1'b0;
        miso <= 1'b0;
      end else if (rise && bits != 5'd16) begin
        shift_in <= frame[6:0];
        bits <= bits + 5'd1;
        if (bits == 5'd7) begin
          address <= frame[6:0];
          reading <= frame[7];
          load <= frame[7];
        end
        if (bits == 5'd15 && !reading) begin
          write_data <= frame[7:0];
          write <= 1'b1;
        end
      end else if (load) begin
        shift_out <= read_data;
      end else if (fall && reading && bits >= 5'd8 && bits < 5'd16) begin
        miso <= shift_out[7];
        shift_out <= {shift_out[6:0], 1'b0};
      end
    end

endmodule
