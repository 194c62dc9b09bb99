// Prints the encoder's DOUT for every thermometer code with one bit flipped.
`timescale 1ns/1ps

module single_bubbles_tb;

  logic        clk = 0;
  logic        clear_n = 0;
  logic [31:1] thermometer = '0;
  logic [4:0]  dout;

  pentac_encoder dut (.clk(clk), .clear_n(clear_n), .thermometer(thermometer), .dout(dout));

  task automatic tick;
    #5 clk = 1;
    #5 clk = 0;
  endtask

  initial begin
    #5 clear_n = 1;
    $display("# thermometer T31..T1, dout; written by tests/cases/single_bubbles_tb.sv from rtl/pentac_encoder.sv");
    for (int k = 0; k <= 31; k++)
      for (int i = 1; i <= 31; i++) begin
        for (int j = 1; j <= 31; j++)
          thermometer[j] = (j <= k);
        thermometer[i] = !thermometer[i];
        tick();
        tick();
        $display("%b %0d", thermometer, dout);
      end
    $finish;
  end

endmodule
