module nakar_fbcount (
  input  logic       fb8,
  input  logic       rst_n,
  input  logic       clk,
  input  logic       reset_n,
  output logic [8:0] count
);

  logic [8:0] binary, gray, gray_meta, gray_sync;

  // fb8 domain
  // the raw reset is released asynchronously to fb8, which is harmless because only
  // differences of the count are used and the first window opens long after reset
  always_ff @(posedge fb8 or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray <= '0;
    end else begin
      binary <= binary + 9'd1;
      gray <= (binary + 9'd1) ^ ((binary + 9'd1) >> 1);
    end

  // into clk, one bit changes per fb8 edge
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end

  always_comb
    for (int i = 0; i < 9; i++)
      count[i] = ^(gray_sync >> i);

endmodule
