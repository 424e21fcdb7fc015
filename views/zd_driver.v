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
        specparam rise_delay = 17.5122, fall_delay = 7.91995;
`elsif ZD_DRIVER_TT_27
        specparam rise_delay = 11.1446, fall_delay = 7.4021;
`elsif ZD_DRIVER_TT_85
        specparam rise_delay = 8.71608, fall_delay = 6.82702;
`elsif ZD_DRIVER_SS_M20
        specparam rise_delay = 61.737, fall_delay = 10.7898;
`elsif ZD_DRIVER_SS_27
        specparam rise_delay = 21.2422, fall_delay = 9.39156;
`elsif ZD_DRIVER_SS_85
        specparam rise_delay = 12.6781, fall_delay = 8.67576;
`elsif ZD_DRIVER_FF_M20
        specparam rise_delay = 9.32148, fall_delay = 6.31813;
`elsif ZD_DRIVER_FF_27
        specparam rise_delay = 7.70858, fall_delay = 5.87525;
`elsif ZD_DRIVER_FF_85
        specparam rise_delay = 6.35804, fall_delay = 5.69613;
`else
        specparam rise_delay = 6.35804:11.1446:61.737, fall_delay = 5.69613:7.4021:10.7898;
`endif
        (IN => OUT) = (rise_delay, fall_delay);
    endspecify
endmodule
