// ============================================================================
// views_tb.v -- IN edges, OUT delays and an unpowered driver
// ============================================================================

`timescale 1ns/1ps

module views_tb;
    reg  in     = 1'b0;
    reg  supply = 1'b1;
    reg  ground = 1'b0;
    wire vdd    = supply;
    wire vss    = ground;
    wire out;

    realtime edge_time;
    realtime change_time;

    zd_driver dut (.IN(in), .OUT(out), .VDD(vdd), .VSS(vss));

    always @(out)
        change_time = $realtime;

    initial begin
        #1000;
        $display("start out %b", out);

        // OUT falls as IN rises
        edge_time = $realtime;
        in = 1'b1;
        #1000;
        $display("fall_ps %0d out %b", $rtoi((change_time - edge_time) * 1000.0 + 0.5), out);

        // OUT rises as IN falls
        edge_time = $realtime;
        in = 1'b0;
        #1000;
        $display("rise_ps %0d out %b", $rtoi((change_time - edge_time) * 1000.0 + 0.5), out);

        // supplies lost
        supply = 1'b0;
        #1000;
        $display("vdd_low out %b", out);
        supply = 1'b1;
        ground = 1'b1;
        #1000;
        $display("vss_high out %b", out);
        ground = 1'b0;
        #1000;
        $display("restored out %b", out);
        $finish;
    end
endmodule
