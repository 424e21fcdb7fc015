// zd_driver.v -- written by zarin views driver from design/zd_driver.params and design/zd_driver.delays
// Not to be edited by hand. Change the sources and run zarin views driver again.
// IN to OUT delays at VDD 0.4 V, load 10 pF, clock 160 kHz, as min:typ:max
// over the corners of the delay row with typ at tt_27, or of one corner where
// ZD_DRIVER_<CORNER> is defined (ZD_DRIVER_TT_27 for tt_27).

`timescale 1ns/1ps

module zd_driver (IN, OUT, VDD, VSS);
    input  IN;
    output OUT;
    inout  VDD;
    inout  VSS;

    wire powered = (VDD === 1'b1) && (VSS === 1'b0);

    assign OUT = powered ? ~IN : 1'bx;

    // Icarus Verilog applies these delays only when run with -gspecify.
    specify
`ifdef ZD_DRIVER_TT_M20
        specparam rise_delay = 17.4754, fall_delay = 7.89818;
`elsif ZD_DRIVER_TT_27
        specparam rise_delay = 11.1061, fall_delay = 7.38036;
`elsif ZD_DRIVER_TT_85
        specparam rise_delay = 8.67435, fall_delay = 6.80865;
`elsif ZD_DRIVER_SS_M20
        specparam rise_delay = 61.7188, fall_delay = 10.8006;
`elsif ZD_DRIVER_SS_27
        specparam rise_delay = 21.2583, fall_delay = 9.37887;
`elsif ZD_DRIVER_SS_85
        specparam rise_delay = 12.6411, fall_delay = 8.66241;
`elsif ZD_DRIVER_FF_M20
        specparam rise_delay = 9.27104, fall_delay = 6.2887;
`elsif ZD_DRIVER_FF_27
        specparam rise_delay = 7.65897, fall_delay = 5.8493;
`elsif ZD_DRIVER_FF_85
        specparam rise_delay = 6.31437, fall_delay = 5.67497;
`else
        specparam rise_delay = 6.31437:11.1061:61.7188, fall_delay = 5.67497:7.38036:10.8006;
`endif
        (IN => OUT) = (rise_delay, fall_delay);
    endspecify
endmodule
