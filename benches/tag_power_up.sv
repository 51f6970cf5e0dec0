// Tag controller and code memory around the trim logic
`timescale 1ns / 1ps

module tag_power_up (
    input  logic       clk,
    input  logic       por_n,
    input  logic       cmp,
    input  logic [5:0] preset,
    input  logic       preset_valid,
    output logic [4:0] trim,
    output logic       th,
    output logic       cmp_clk,
    output logic       done,
    output logic       start,
    output logic       load,
    output logic [5:0] memory
);

  // code memory, non-volatile and kept through every reset: blank until the first search ends,
  // unless the bench presets it as a part programmed at wafer test, which it then reads from the
  // first reset on; its contents are a port so that the bench can compare the reloaded pins
  logic       written = 1'b0;
  logic       asked;

  // ask once after each reset: search while the memory is blank, load it once written
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      asked <= 1'b0;
    end else begin
      asked <= 1'b1;
    end
  end

  assign start = por_n && !asked && !written;
  assign load  = por_n && !asked && written;

  // take the preset at a reset, or store the code that the search found
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      if (preset_valid && !written) begin
        memory  <= preset;
        written <= 1'b1;
      end
    end else if (done && !written) begin
      memory  <= {trim, th};
      written <= 1'b1;
    end
  end

  trim_sar sar (
      .clk    (clk),
      .rst_n  (por_n),
      .start  (start),
      .load   (load),
      .stored (memory),
      .cmp    (cmp),
      .trim   (trim),
      .th     (th),
      .cmp_clk(cmp_clk),
      .done   (done)
  );

endmodule
