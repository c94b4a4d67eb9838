// Behavioural model of the capacitively boosted wire driver, a buffer from A to X.

`ifndef KUROWIRE__BOOST_DRV_V
`define KUROWIRE__BOOST_DRV_V

`timescale 1ns / 1ps
`default_nettype none

`ifdef USE_POWER_PINS

`celldefine
module kurowire__boost_drv (
    X   ,
    A   ,
    VPWR,
    VGND,
    VPB ,
    VNB
);

    // ports
    output X   ;
    input  A   ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;

    buf buf0 (X, A);

    // one stage into 10 mm of met4 at tt_025C_0v40, rise and fall, ns (run SP4 of reports/boost.md); SDF from the Liberty overrides it
    specify
        (A +=> X) = (2156, 1526);
    endspecify

endmodule
`endcelldefine

`else  // USE_POWER_PINS

`celldefine
module kurowire__boost_drv (
    X,
    A
);

    // ports
    output X;
    input  A;

    // supplies
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB ;
    supply0 VNB ;

    buf buf0 (X, A);

    // one stage into 10 mm of met4 at tt_025C_0v40, rise and fall, ns (run SP4 of reports/boost.md); SDF from the Liberty overrides it
    specify
        (A +=> X) = (2156, 1526);
    endspecify

endmodule
`endcelldefine

`endif  // USE_POWER_PINS

`default_nettype wire
`endif  // KUROWIRE__BOOST_DRV_V
