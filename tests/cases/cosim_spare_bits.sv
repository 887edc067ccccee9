// ==============================================================================
// cosim_spare_bits.sv  Wrapper whose output vector leaves its top bits unused
// ==============================================================================

`timescale 1ps / 1ps

module qclk_cosim (
    input  logic [3:0] from_spice,
    output logic [7:0] to_spice
);

    logic       clk_ctl;
    logic       por_n;
    logic [1:0] count;
    logic [1:0] fine;
    logic       inj_en1;
    logic       inj_en2;

    assign {clk_ctl, por_n, count} = from_spice;

    assign to_spice = {fine, inj_en1, inj_en2};

endmodule
