module seq (
  input  logic clk,
  input  logic dec,
  input  logic por,
  output logic rst_n,
  output logic hyst
);

  localparam int unsigned LowsToAssert = 2;
  localparam int unsigned HighsToRelease = 8;

  // reset synchroniser: por asserts at once, its release waits two clocks
  logic [1:0] release_sync;

  always_ff @(posedge clk or posedge por) begin
    if (por) release_sync <= 2'b00;
    else     release_sync <= {release_sync[0], 1'b1};
  end

  wire arst = ~release_sync[1];

  // run of decisions that disagree with the present state
  logic [2:0] run;
  logic       released;

  wire       agrees = released ? dec : ~dec;
  wire [2:0] last   = released ? 3'(LowsToAssert - 1) : 3'(HighsToRelease - 1);

  always_ff @(posedge clk or posedge arst) begin
    if (arst) begin
      released <= 1'b0;
      run      <= '0;
    end else if (agrees) begin
      run <= '0;
    end else if (run == last) begin
      released <= ~released;
      run      <= '0;
    end else begin
      run <= run + 3'd1;
    end
  end

  assign rst_n = released;
  assign hyst  = ~released;

endmodule
