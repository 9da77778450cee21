# =============================================================================
# when_strings.tcl
# when condition of every arc state, written from the cells' functions
# =============================================================================
# An arc state without side inputs has no condition.
sg13g2_inv_1/A/none       {}
sg13g2_nor2_1/A/B0        !B
sg13g2_nor2_1/B/A0        !A
sg13g2_nand3_1/A/B1C1     B&C
sg13g2_nand3_1/B/A1C1     A&C
sg13g2_nand3_1/C/A1B1     A&B
sg13g2_a21oi_1/A1/A21B10  A2&!B1
sg13g2_a21oi_1/A2/A11B10  A1&!B1
sg13g2_a21oi_1/B1/A10A20  !A1&!A2
sg13g2_a21oi_1/B1/A10A21  !A1&A2
sg13g2_a21oi_1/B1/A11A20  A1&!A2
sg13g2_xnor2_1/A/B0       !B
sg13g2_xnor2_1/A/B1       B
sg13g2_xnor2_1/B/A0       !A
sg13g2_xnor2_1/B/A1       A
sg13g2_buf_8/A/none       {}
