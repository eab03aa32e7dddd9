// Output control for two 3.3 V pads. Each channel drives its pad's data
// high when forced, else passes its data while enabled, and the enable goes
// out as the output-enable and back to the core as a status. The tie cell
// straps input-enable high and the pull-up select low, and three decap cells
// sit on the supply.
module uctox_hv_ctl (
    input  wire en_n,
    input  wire d0,
    input  wire d1,
    input  wire force0,
    input  wire force1,
    output wire pad_d0,
    output wire pad_d1,
    output wire pad_oe,
    output wire pad_ie,
    output wire pad_pu,
    output wire oe_status
);

    wire en;
    wire y0_n;
    wire d1_en_n;
    wire d1_en;
    wire y1_n;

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

    // supply decoupling
    uctox_hv__decap_4 u_decap0 ();
    uctox_hv__decap_8 u_decap1 ();
    uctox_hv__decap_12 u_decap2 ();

endmodule
