// Cell levels of the model: assist-only writes, read disturb, healthy cells
`timescale 1ns/1ps

module cells_tb;

    localparam real VDD_V = 1.2;
    localparam real ALPHA_V = 0.1;
    localparam real PEAK_V = 0.95 * VDD_V;

    real vdd = VDD_V;
    real vss = 0.0;
    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic tm_noassist = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] din = 16'h0000;
    wire [15:0] dout;

    sram16x16 #(
        .ALPHA_MV(ALPHA_V * 1e3), .READ_PEAK_RATIO(0.95), .READ_LOW_RATIO(0.25), .DIP_MV(60.0)
    ) macro (
        .CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din), .DOUT(dout),
        .TM_NOASSIST(tm_noassist), .VDD(vdd), .VSS(vss)
    );

    // Run one access and wait for DOUT
    task cycle(input logic write, input logic [3:0] word, input logic [15:0] data, input logic noassist);
        ce = 1'b1;
        we = write;
        a = word;
        din = data;
        tm_noassist = noassist;
        #5 clk = 1'b1;
        #25 clk = 1'b0;
        #20;
    endtask

    initial begin
        // cell 3/5 writes only with the boost
        macro.set_cell(3, 5, VDD_V + ALPHA_V / 2, 2.0);
        cycle(1, 3, 16'h0000, 0);
        cycle(1, 3, 16'hFFFF, 1);
        cycle(0, 3, 16'h0000, 1);
        $display("noassist_write = %h", dout);
        cycle(1, 3, 16'hFFFF, 0);
        cycle(0, 3, 16'h0000, 0);
        $display("assist_write = %h", dout);

        // cell 6/2 flips under the read peak in both modes
        macro.set_cell(6, 2, 0.6, PEAK_V - 0.05);
        cycle(1, 6, 16'h0000, 0);
        cycle(0, 6, 16'h0000, 0);
        $display("disturb_assist = %h", dout);
        $display("disturb_assist_stored = %h", macro.mem[6]);
        cycle(1, 6, 16'h0000, 0);
        cycle(0, 6, 16'h0000, 1);
        $display("disturb_noassist = %h", dout);

        // cell 7/9 lies between the read peak and VDD, which only TM_NOASSIST holds
        macro.set_cell(7, 9, 0.6, (PEAK_V + VDD_V) / 2);
        cycle(1, 7, 16'h0000, 0);
        cycle(0, 7, 16'h0000, 0);
        $display("between_assist = %h", dout);
        cycle(0, 7, 16'h0000, 1);
        $display("between_noassist = %h", dout);

        // word 9 keeps the healthy levels
        cycle(1, 9, 16'hA5C3, 0);
        cycle(0, 9, 16'h0000, 0);
        $display("healthy_assist = %h", dout);
        cycle(1, 9, 16'h5A3C, 1);
        cycle(0, 9, 16'h0000, 1);
        $display("healthy_noassist = %h", dout);
        $finish;
    end

endmodule
