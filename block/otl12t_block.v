// otl12t_block: 4-bit magnitude comparator with parity and ties, built from every otl12t logic cell
module otl12t_block (a, b, gt, lt, eq, par, tie_hi, tie_lo);
  input [3:0] a;
  input [3:0] b;
  output gt;
  output lt;
  output eq;
  output par;
  output tie_hi;
  output tie_lo;

  wire [3:0] diff;
  wire diff3_xor;
  wire [3:0] gt_bit;
  wire [3:0] lt_bit;
  wire eq3, eq32, eq321, ne32, ne321;
  wire gt_t2, gt_t1, gt_t0, gt_bit3_n, gt_nor2, gt_nor1, gt_n;
  wire lt_t2, lt_t1, lt_t0, lt_bit3_n, lt_nor2, lt_nor1, lt_n;
  wire par_a01, par_a23, par_b01, par_b23, par_a, par_b;

  // per-bit compare
  // diff[3] feeds three gates, which with their wire load xor2_1 past its 11 fF
  // max_capacitance, so a buf_2 drives them and the xor2_1 sees one input.
  otl12t__xor2_1 u_d3 (.A(a[3]), .B(b[3]), .Y(diff3_xor));
  otl12t__buf_2 u_b3 (.A(diff3_xor), .Y(diff[3]));
  otl12t__xor2_1 u_d2 (.A(a[2]), .B(b[2]), .Y(diff[2]));
  otl12t__xor2_1 u_d1 (.A(a[1]), .B(b[1]), .Y(diff[1]));
  otl12t__xor2_1 u_d0 (.A(a[0]), .B(b[0]), .Y(diff[0]));
  otl12t__gt1_1 u_g3 (.A(a[3]), .B(b[3]), .Y(gt_bit[3]));
  otl12t__gt1_1 u_g2 (.A(a[2]), .B(b[2]), .Y(gt_bit[2]));
  otl12t__gt1_1 u_g1 (.A(a[1]), .B(b[1]), .Y(gt_bit[1]));
  otl12t__gt1_1 u_g0 (.A(a[0]), .B(b[0]), .Y(gt_bit[0]));
  otl12t__gt1_1 u_l3 (.A(b[3]), .B(a[3]), .Y(lt_bit[3]));
  otl12t__gt1_1 u_l2 (.A(b[2]), .B(a[2]), .Y(lt_bit[2]));
  otl12t__gt1_1 u_l1 (.A(b[1]), .B(a[1]), .Y(lt_bit[1]));
  otl12t__gt1_1 u_l0 (.A(b[0]), .B(a[0]), .Y(lt_bit[0]));

  // equal prefix from the MSB
  // A bit's equality is ANDed in as gt1(x, diff), so no inverter is spent on it.
  otl12t__inv_1 u_e3 (.A(diff[3]), .Y(eq3));
  otl12t__gt1_1 u_e2 (.A(eq3), .B(diff[2]), .Y(eq32));
  otl12t__gt1_1 u_e1 (.A(eq32), .B(diff[1]), .Y(eq321));
  otl12t__gt1_1 u_e0 (.A(eq321), .B(diff[0]), .Y(eq));
  otl12t__inv_1 u_n2 (.A(eq32), .Y(ne32));
  otl12t__inv_1 u_n1 (.A(eq321), .Y(ne321));

  // a > b
  otl12t__gt1_1 u_gt2 (.A(gt_bit[2]), .B(diff[3]), .Y(gt_t2));
  otl12t__gt1_1 u_gt1 (.A(gt_bit[1]), .B(ne32), .Y(gt_t1));
  otl12t__gt1_1 u_gt0 (.A(gt_bit[0]), .B(ne321), .Y(gt_t0));
  otl12t__inv_1 u_go3 (.A(gt_bit[3]), .Y(gt_bit3_n));
  otl12t__gt1_1 u_go2 (.A(gt_bit3_n), .B(gt_t2), .Y(gt_nor2));
  otl12t__gt1_1 u_go1 (.A(gt_nor2), .B(gt_t1), .Y(gt_nor1));
  otl12t__gt1_1 u_go0 (.A(gt_nor1), .B(gt_t0), .Y(gt_n));
  otl12t__inv_1 u_go (.A(gt_n), .Y(gt));

  // a < b
  otl12t__gt1_1 u_lt2 (.A(lt_bit[2]), .B(diff[3]), .Y(lt_t2));
  otl12t__gt1_1 u_lt1 (.A(lt_bit[1]), .B(ne32), .Y(lt_t1));
  otl12t__gt1_1 u_lt0 (.A(lt_bit[0]), .B(ne321), .Y(lt_t0));
  otl12t__inv_1 u_lo3 (.A(lt_bit[3]), .Y(lt_bit3_n));
  otl12t__gt1_1 u_lo2 (.A(lt_bit3_n), .B(lt_t2), .Y(lt_nor2));
  otl12t__gt1_1 u_lo1 (.A(lt_nor2), .B(lt_t1), .Y(lt_nor1));
  otl12t__gt1_1 u_lo0 (.A(lt_nor1), .B(lt_t0), .Y(lt_n));
  otl12t__inv_1 u_lo (.A(lt_n), .Y(lt));

  // parity tree
  // par is the even-parity bit, so the nine bits {a, b, par} always hold an even number of ones.
  otl12t__xor2_1 u_p0 (.A(a[0]), .B(a[1]), .Y(par_a01));
  otl12t__xor2_1 u_p1 (.A(a[2]), .B(a[3]), .Y(par_a23));
  otl12t__xor2_1 u_p2 (.A(b[0]), .B(b[1]), .Y(par_b01));
  otl12t__xor2_1 u_p3 (.A(b[2]), .B(b[3]), .Y(par_b23));
  otl12t__xor2_1 u_p4 (.A(par_a01), .B(par_a23), .Y(par_a));
  otl12t__xor2_1 u_p5 (.A(par_b01), .B(par_b23), .Y(par_b));
  otl12t__xor2_1 u_p6 (.A(par_a), .B(par_b), .Y(par));

  // ties
  otl12t__conb_1 u_tie (.HI(tie_hi), .LO(tie_lo));
endmodule
