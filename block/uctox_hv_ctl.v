// Output control for six pads. Channels 0 to 3 each drive their pad's data
// high when forced, else pass their data while enabled, and each pair's enable
// goes out as the output-enable and back to the core as a status. Channels 0
// and 1 are built of the cells aimed at 3.3 V, channels 2 and 3 the same way
// of the cells aimed at 5 V, each pair with an enable of its own; the block has
// one supply, and the corners time both pairs at each voltage. Channels 4 and 5
// only place the drive-2 gates, one channel at each supply: each pad is low
// when forced or disabled, and otherwise the inverse of its data. The tie cell
// straps input-enable high and the pull-up select low, and three decap cells
// sit on the supply.
module uctox_hv_ctl (
    input  wire en_n,
    input  wire d0,
    input  wire d1,
    input  wire force0,
    input  wire force1,
    input  wire en5_n,
    input  wire d2,
    input  wire d3,
    input  wire force2,
    input  wire force3,
    input  wire d4,
    input  wire force4,
    input  wire d5,
    input  wire force5,
    output wire pad_d0,
    output wire pad_d1,
    output wire pad_oe,
    output wire pad_ie,
    output wire pad_pu,
    output wire oe_status,
    output wire pad_d2,
    output wire pad_d3,
    output wire pad_oe5,
    output wire oe5_status,
    output wire pad_d4,
    output wire pad_d5
);

    wire en;
    wire y0_n;
    wire d1_en_n;
    wire d1_en;
    wire y1_n;
    wire en5;
    wire y2_n;
    wire d3_en_n;
    wire d3_en;
    wire y3_n;
    wire y4_n;
    wire y4;
    wire y5_n;
    wire y5;

    uctox_hv__inv_1 u_en (.A(en_n), .Y(en));
    uctox_hv__buf_4 u_oe (.A(en), .X(pad_oe));
    uctox_hv__buf_2 u_status (.A(en), .X(oe_status));
    uctox_hv__conb_1 u_tie (.HI(pad_ie), .LO(pad_pu));

    // channel 0
    uctox_hv__a21oi_1 u_gate0 (.A1(d0), .A2(en), .B1(force0), .Y(y0_n));
    uctox_hv__inv_4 u_drive0 (.A(y0_n), .Y(pad_d0));

    // channel 1, the same function in two-input gates
    uctox_hv__nand2_1 u_and1 (.A(d1), .B(en), .Y(d1_en_n));
    uctox_hv__inv_2 u_pass1 (.A(d1_en_n), .Y(d1_en));
    uctox_hv__nor2_1 u_gate1 (.A(d1_en), .B(force1), .Y(y1_n));
    uctox_hv__inv_8 u_drive1 (.A(y1_n), .Y(pad_d1));

    // channels 2 and 3, the same of the cells aimed at 5 V
    uctox_hv__inv_1_5v u_en5 (.A(en5_n), .Y(en5));
    uctox_hv__buf_4_5v u_oe5 (.A(en5), .X(pad_oe5));
    uctox_hv__buf_2_5v u_status5 (.A(en5), .X(oe5_status));
    uctox_hv__a21oi_1_5v u_gate2 (.A1(d2), .A2(en5), .B1(force2), .Y(y2_n));
    uctox_hv__inv_4_5v u_drive2 (.A(y2_n), .Y(pad_d2));
    uctox_hv__nand2_1_5v u_and3 (.A(d3), .B(en5), .Y(d3_en_n));
    uctox_hv__inv_2_5v u_pass3 (.A(d3_en_n), .Y(d3_en));
    uctox_hv__nor2_1_5v u_gate3 (.A(d3_en), .B(force3), .Y(y3_n));
    uctox_hv__inv_8_5v u_drive3 (.A(y3_n), .Y(pad_d3));

    // channels 4 and 5: drive-2 gates
    uctox_hv__a21oi_2 u_gate4 (.A1(d4), .A2(en), .B1(force4), .Y(y4_n));
    uctox_hv__nand2_2 u_and4 (.A(y4_n), .B(en), .Y(y4));
    uctox_hv__nor2_2 u_drive4 (.A(y4), .B(force4), .Y(pad_d4));
    uctox_hv__a21oi_2_5v u_gate5 (.A1(d5), .A2(en5), .B1(force5), .Y(y5_n));
    uctox_hv__nand2_2_5v u_and5 (.A(y5_n), .B(en5), .Y(y5));
    uctox_hv__nor2_2_5v u_drive5 (.A(y5), .B(force5), .Y(pad_d5));

    // supply decoupling
    uctox_hv__decap_4 u_decap0 ();
    uctox_hv__decap_8 u_decap1 ();
    uctox_hv__decap_12 u_decap2 ();

endmodule
