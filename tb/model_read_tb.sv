// Model read of word 0, as benches/model_read.sp reads the transistors
`timescale 1ns/1ps
`include "model_parameters.svh"

module model_read_tb;

    localparam real PERIOD_NS = 50.0;
    localparam real FIRST_EDGE_NS = 10.0;
    localparam real INPUT_DELAY_NS = 0.3;
    localparam logic [15:0] PATTERN = 16'h5555;

    real vdd = `SRAM_VDD;
    real vss = 0.0;

    logic clk = 1'b0;
    logic ce = 1'b1;
    logic we = 1'b1;
    logic tm_noassist = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] din = PATTERN;
    wire [15:0] dout;

    // Build with SRAM_MODEL_DEFAULTS to read the model as it ships, with no override
`ifdef SRAM_MODEL_DEFAULTS
    sram16x16 macro (
`else
    sram16x16 #(`SRAM_MODEL_PARAMETERS) macro (
`endif
        .CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din), .DOUT(dout),
        .TM_NOASSIST(tm_noassist), .VDD(vdd), .VSS(vss)
    );

    // Time every DOUT edge from the last rising CLK edge
    realtime edge_ns = 0.0;
    real rise_ns = 0.0;
    real fall_ns = 0.0;
    int rises = 0;
    int falls = 0;

    always @(posedge clk) edge_ns = $realtime;

    for (genvar column = 0; column < 16; column++) begin : timing
        always @(dout[column]) begin
            if (dout[column] === 1'b1) begin
                rises++;
                if ($realtime - edge_ns > rise_ns) rise_ns = $realtime - edge_ns;
            end else if (dout[column] === 1'b0) begin
                falls++;
                if ($realtime - edge_ns > fall_ns) fall_ns = $realtime - edge_ns;
            end
        end
    end

    // Count DOUT bits that differ from a word
    function automatic int wrong(input logic [15:0] expected);
        int count = 0;
        for (int column = 0; column < 16; column++)
            if (dout[column] !== expected[column]) count++;
        return count;
    endfunction

    // Start the clock at the first edge
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Write the pattern, read it, write the inverse, read it
    int wrong_bits = 0;

    initial begin
        @(posedge clk) #(INPUT_DELAY_NS) we = 1'b0;
        @(posedge clk) #(INPUT_DELAY_NS) begin
            we = 1'b1;
            din = ~PATTERN;
        end
        @(negedge clk) wrong_bits += wrong(PATTERN);
        @(posedge clk) #(INPUT_DELAY_NS) we = 1'b0;
        @(posedge clk);
        @(negedge clk) wrong_bits += wrong(~PATTERN);

        $display("t_rise_ns = %.6f", rise_ns);
        $display("t_fall_ns = %.6f", fall_ns);
        $display("rises = %0d", rises);
        $display("falls = %0d", falls);
        $display("wrong_bits = %0d", wrong_bits);
        $finish;
    end

endmodule
