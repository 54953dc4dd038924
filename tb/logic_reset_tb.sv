`timescale 1ps/1ps

module logic_reset_tb;

  logic       clk_ref = 1'b0, rst_n = 1'b1;
  logic       fb = 1'b0, phi = 1'b0, up = 1'b0, dn = 1'b0, vlow = 1'b0, vhigh = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic       oscillator_on = 1'b0;

  logic       en, cal, sel5, sel6, gate_en, lock;
  logic [3:0] band;
  logic [7:0] reg_rdata;

  alyramp_ctrl dut (.*);

  wire [17:0] outputs = {en, cal, sel5, sel6, gate_en, lock, band, reg_rdata};
  logic [17:0] unknown = '0;
  logic checking = 1'b0;
  integer unknown_outputs, samples = 0;

  always #10000 clk_ref = !clk_ref;

  // phi near 300 MHz and fb at a quarter of it, only while the oscillator would run
  always #1667 if (oscillator_on) phi = !phi;
  always @(posedge phi) begin
    #150;
    fb = !fb;
  end

  always #500 if (checking) begin
    unknown = unknown | (outputs ^ outputs);
    samples = samples + 1;
  end

  task automatic read_all;
    for (int address = 0; address < 4; address++) begin
      @(negedge clk_ref) reg_addr = address[1:0];
    end
  endtask

  initial begin
    // power-up: every register unknown until reset is asserted
    #25000 rst_n = 1'b0;
    #1000 checking = 1'b1;
    #200000 rst_n = 1'b1;
    #400000;
    read_all();

    // a second reset with the oscillator running, released between clock edges
    oscillator_on = 1'b1;
    @(negedge clk_ref) begin
      reg_addr = 2'd0;
      reg_wdata = 8'h01;
      reg_write = 1'b1;
    end
    @(negedge clk_ref) reg_write = 1'b0;
    #3000000;
    #3333 rst_n = 1'b0;
    #200000 rst_n = 1'b1;
    #1000000;
    read_all();
    #100000;

    unknown_outputs = 0;
    for (int i = 0; i < 18; i++)
      if (unknown[i] !== 1'b0) unknown_outputs = unknown_outputs + 1;
    if (samples == 0) begin
      $display("no samples taken");
      $fatal(1);
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
