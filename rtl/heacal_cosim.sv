// Heacal controller for d_cosim
`timescale 1ns/1ps

// Split the output into words of at most 32 bits, because ngspice's Icarus shim (ivlng)
// keeps each port in one 32-bit VPI word and stalls on a wider one. The instance's output
// node list reads o2, o1, o0 from their top bits down, exactly as one 85-bit vector would.
module heacal_cosim (
  input  wire [11:0] i,
  output wire [20:0] o2,
  output wire [31:0] o1,
  output wire [31:0] o0
);

  wire [84:0] o;

  assign {o2, o1, o0} = o;

  heacal_ctrl ctrl (
    .clk       (i[9]),
    .rst_n     (i[8]),
    .cal_en    (i[7]),
    .cal_avg   (i[11:10]),
    .comp1_p   (i[6]),
    .comp1_n   (i[5]),
    .comp2_out (i[4]),
    .cal_sel   (i[3:0]),
    .trk       (o[84]),
    .trk_drv   (o[83]),
    .hold      (o[82]),
    .xrst      (o[81]),
    .comp1_clk (o[80]),
    .comp2_clk (o[79]),
    .comp2_ooc (o[78]),
    .comp2_en  (o[77]),
    .p_up      (o[76:67]),
    .p_dn      (o[66:57]),
    .n_up      (o[56:47]),
    .n_dn      (o[46:37]),
    .cal_p     (o[36:30]),
    .cal_n     (o[29:23]),
    .dout      (o[22:13]),
    .dvalid    (o[12]),
    .cal_done  (o[11]),
    .cal_sat   (o[10]),
    .cal_word  (o[9:0])
  );

endmodule
