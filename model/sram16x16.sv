// sram16x16 real-number model
`timescale 1ns/1ps

module sram16x16 #(
    // tt figures of the wordline and sa benches on the extracted macro; a corner's own by override
    parameter real T_SAE_NS        = 2.033,
    parameter real T_SENSE_RISE_NS = 0.446,
    parameter real T_SENSE_FALL_NS = 0.491,
    parameter real R_OUT_RISE_KOHM = 1.60,
    parameter real R_OUT_FALL_KOHM = 1.93,
    parameter real ALPHA_MV        = 97.5,
    parameter real READ_PEAK_RATIO = 0.997,
    parameter real READ_LOW_RATIO  = 0.204,
    parameter real DIP_MV          = 69.9,
    parameter real T_WL_NS         = 1.232,

    // DOUT load: a 10 fF wire and the A pin of sg13g2_buf_1
    parameter real C_LOAD_FF       = 12.3
) (
    input  wire        CLK,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] DIN,
    output logic [15:0] DOUT,
    input  wire        TM_NOASSIST,
    input  real        VDD,
    input  real        VSS
);

    // A healthy cell trips at 0.6 V, and no wordline reaches 2 V (VDD + alpha stays under 1.5 V).
    // The dip is held for 1 ns, because only its depth is a block figure.
    localparam real HEALTHY_TRIP_V    = 0.6;
    localparam real HEALTHY_DISTURB_V = 2.0;
    localparam real DIP_NS            = 1.0;

    // kOhm times fF is ps
    localparam real T_ACCESS_RISE_NS = T_SAE_NS + T_SENSE_RISE_NS + R_OUT_RISE_KOHM * C_LOAD_FF * 1e-3;
    localparam real T_ACCESS_FALL_NS = T_SAE_NS + T_SENSE_FALL_NS + R_OUT_FALL_KOHM * C_LOAD_FF * 1e-3;

    logic [15:0] mem [0:15];
    real trip_v    [0:255];
    real disturb_v [0:255];
    real wl_v;

    logic accessed;
    logic assisted;

    // Start with healthy cells and unknown data
    initial begin
        DOUT = 'x;
        wl_v = 0.0;
        accessed = 1'b0;
        assisted = 1'b0;
        for (int site = 0; site < 256; site++) begin
            trip_v[site] = HEALTHY_TRIP_V;
            disturb_v[site] = HEALTHY_DISTURB_V;
        end
    end

    // Set one cell's levels in volts
    task set_cell(input int word, input int column, input real trip, input real disturb);
        trip_v[word * 16 + column] = trip;
        disturb_v[word * 16 + column] = disturb;
    endtask

    function automatic real write_level(input logic noassist);
        return noassist ? VDD : VDD + ALPHA_MV * 1e-3;
    endfunction

    // The read starts at full height in both modes. With TM_NOASSIST the wordline then stays at VDD,
    // so a cell sees the higher of the two.
    function automatic real read_top(input logic noassist);
        real peak;
        peak = VSS + READ_PEAK_RATIO * (VDD - VSS);
        return (noassist && VDD > peak) ? VDD : peak;
    endfunction

    // Write the cells whose trip level the wordline reaches
    task write_word(input logic [3:0] word, input logic [15:0] data, input logic noassist);
        real level;
        level = write_level(noassist);
        for (int column = 0; column < 16; column++)
            if (level >= trip_v[word * 16 + column])
                mem[word][column] = data[column];
        wl_v <= #(T_WL_NS) level;
    endtask

    // Flip the cells whose disturb level the read reaches, then drive DOUT
    task read_word(input logic [3:0] word, input logic noassist);
        real top;
        logic value;
        top = read_top(noassist);
        for (int column = 0; column < 16; column++) begin
            if (top >= disturb_v[word * 16 + column])
                mem[word][column] = ~mem[word][column];
            value = mem[word][column];
            if (value === 1'b1)
                DOUT[column] <= #(T_ACCESS_RISE_NS) value;
            else
                DOUT[column] <= #(T_ACCESS_FALL_NS) value;
        end

        // The model lowers the wordline when SAE fires. The driver's shape tap comes earlier,
        // which no figure of the model depends on.
        wl_v <= #(T_WL_NS) VSS + READ_PEAK_RATIO * (VDD - VSS);
        if (noassist)
            wl_v <= #(T_SAE_NS) VDD;
        else
            wl_v <= #(T_SAE_NS) VSS + READ_LOW_RATIO * (VDD - VSS);
    endtask

    // Take the inputs at the rising edge
    always @(posedge CLK) begin
        accessed = (CE === 1'b1);
        assisted = (TM_NOASSIST !== 1'b1);

        // An unknown enable, mode or address leaves DOUT unknown. The XOR reduction stands in for
        // $isunknown, which Icarus 13 gets wrong on a concatenation.
        if (CE !== 1'b0 && (^{CE, WE, A, TM_NOASSIST}) === 1'bx) begin
            DOUT <= #(T_ACCESS_RISE_NS) 'x;
            accessed = 1'b0;
        end else if (accessed && WE)
            write_word(A, DIN, TM_NOASSIST);
        else if (accessed)
            read_word(A, TM_NOASSIST);
    end

    // End the access: the dip below ground with the assist, plain ground without
    always @(negedge CLK)
        if (accessed) begin
            if (assisted) begin
                wl_v = VSS - DIP_MV * 1e-3;
                wl_v <= #(DIP_NS) VSS;
            end else
                wl_v = VSS;
            accessed = 1'b0;
        end

endmodule
