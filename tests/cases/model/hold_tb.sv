// DOUT of the model through writes and a CE-low cycle
`timescale 1ns/1ps

module hold_tb;

    real vdd = 1.2;
    real vss = 0.0;
    logic clk = 1'b0;
    logic ce = 1'b0;
    logic we = 1'b0;
    logic [3:0] a = 4'd0;
    logic [15:0] din = 16'h0000;
    wire [15:0] dout;
    int changes = 0;

    sram16x16 macro (
        .CLK(clk), .CE(ce), .WE(we), .A(a), .DIN(din), .DOUT(dout),
        .TM_NOASSIST(1'b0), .VDD(vdd), .VSS(vss)
    );

    always @(dout) changes++;

    // Run one access
    task cycle(input logic enable, input logic write, input logic [3:0] word, input logic [15:0] data);
        ce = enable;
        we = write;
        a = word;
        din = data;
        #5 clk = 1'b1;
        #25 clk = 1'b0;
        #20;
    endtask

    initial begin
        cycle(1, 1, 1, 16'h1234);
        cycle(0, 0, 1, 16'h0000);
        $display("dout_start = %h", dout);
        cycle(1, 0, 1, 16'h0000);
        $display("dout_read = %h", dout);

        // writes and a disabled read must leave DOUT alone
        changes = 0;
        cycle(1, 1, 1, 16'hFFFF);
        cycle(1, 1, 2, 16'h0000);
        cycle(0, 0, 2, 16'h0000);
        $display("dout_held = %h", dout);
        $display("dout_changes = %0d", changes);
        cycle(1, 0, 1, 16'h0000);
        $display("dout_next_read = %h", dout);
        cycle(1'bx, 0, 1, 16'h0000);
        $display("dout_unknown_enable = %h", dout);
        $finish;
    end

endmodule
