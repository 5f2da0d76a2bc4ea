// Wordline levels of the model
`timescale 1ns/1ps

module wordline_tb;

    real vdd = 1.2;
    real vss = 0.0;
    logic clk = 1'b0;
    logic we = 1'b0;
    logic tm_noassist = 1'b0;
    wire [15:0] dout;

    sram16x16 #(
        .T_WL_NS(0.9), .T_SAE_NS(1.2), .ALPHA_MV(100.0), .READ_PEAK_RATIO(0.95),
        .READ_LOW_RATIO(0.25), .DIP_MV(60.0)
    ) macro (
        .CLK(clk), .CE(1'b1), .WE(we), .A(4'd0), .DIN(16'h0000), .DOUT(dout),
        .TM_NOASSIST(tm_noassist), .VDD(vdd), .VSS(vss)
    );

    // Sample the wordline through one access
    task cycle(input string name, input logic write, input logic noassist);
        we = write;
        tm_noassist = noassist;
        #5 clk = 1'b1;
        #0.5 $display("%s_before_v = %.4f", name, macro.wl_v);
        #0.55 $display("%s_peak_v = %.4f", name, macro.wl_v);
        #10 $display("%s_held_v = %.4f", name, macro.wl_v);
        #13.95 clk = 1'b0;
        #0.1 $display("%s_end_v = %.4f", name, macro.wl_v);
        #1.5 $display("%s_after_v = %.4f", name, macro.wl_v);
        #18.4;
    endtask

    initial begin
        cycle("write", 1, 0);
        cycle("write_noassist", 1, 1);
        cycle("read", 0, 0);
        cycle("read_noassist", 0, 1);
        $finish;
    end

endmodule
