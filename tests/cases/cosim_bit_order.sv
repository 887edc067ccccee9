// ==============================================================================
// cosim_bit_order.sv  Known pattern for the d_cosim vector order
// ==============================================================================

`timescale 1ps / 1ps

module cosim_bit_order (
    input  logic [3:0] from_spice,
    output logic [7:0] to_spice
);

    assign to_spice = {from_spice, 4'b0001};

endmodule
