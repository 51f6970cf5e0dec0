// Trim search logic
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] stored,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       th,
    output logic       cmp_clk,
    output logic       done
);

  localparam logic [4:0] TRIM_SAFE = 5'b00110;
  localparam logic [4:0] TRIM_MID = 5'b10000;
  localparam logic [1:0] LAST_CLOCK = 2'd2;

  // one-hot bit under trial over {trim, th}, zero when idle
  logic [5:0] trial;
  logic [1:0] clock_in_bit;
  logic       searching;

  assign searching = |trial;

  // update code and search state
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= TRIM_SAFE;
      th           <= 1'b0;
      trial        <= '0;
      clock_in_bit <= '0;
      done         <= 1'b0;
    end else if (load) begin
      {trim, th}   <= stored;
      trial        <= '0;
      clock_in_bit <= '0;
      done         <= 1'b0;
    end else if (start) begin
      // A start held high keeps restarting, so the search runs from its last high clock.
      trim         <= TRIM_MID;
      th           <= 1'b0;
      trial        <= 6'b100000;
      clock_in_bit <= '0;
      done         <= 1'b0;
    end else if (searching) begin
      if (clock_in_bit == LAST_CLOCK) begin
        // drop the trial bit if V2 was above target, then try the next one
        {trim, th}   <= ({trim, th} & ~(cmp ? trial : 6'b0)) | (trial >> 1);
        trial        <= trial >> 1;
        clock_in_bit <= '0;
        done         <= trial[0];
      end else begin
        clock_in_bit <= clock_in_bit + 2'd1;
      end
    end
  end

  // fire the comparator half a clock before the decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_clk <= 1'b0;
    end else begin
      cmp_clk <= searching && (clock_in_bit == LAST_CLOCK);
    end
  end

endmodule
