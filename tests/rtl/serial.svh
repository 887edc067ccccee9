// ==============================================================================
// serial.svh  Mode 0 serial master at 8 MHz for the logic benches
// ==============================================================================

localparam int SCLK_PERIOD = 125000;

// sdi changes on the falling sclk edge and is sampled on the rising one. The
// sclk period is no multiple of clk_ctl, so the edges walk through every
// phase of it.
task automatic send(input logic [31:0] bits, input int length);
    csb = 1'b0;
    #(SCLK_PERIOD / 2);
    for (int index = length - 1; index >= 0; index--) begin
        sdi = bits[index];
        #(SCLK_PERIOD / 2);
        sclk = 1'b1;
        #(SCLK_PERIOD / 2);
        sclk = 1'b0;
    end
    #(SCLK_PERIOD / 2);
    csb = 1'b1;
    #(SCLK_PERIOD);
endtask

task automatic write(input logic [3:0] address, input logic [7:0] data);
    send({16'h0000, address, 4'h0, data}, 16);
endtask
