# =============================================================================
# select_inv_rise_035.tcl
# Method errors built to the figures of inv_1 rise at 0.35 V in R21
# =============================================================================
# Each method maps to its errors {per cent, ns} on the runs it is scored on.
# The figures of R21 are E0's worst of 4.56 % over the ten runs that all
# methods share, E0's +5.90 % at E2's fitting run at the fastest slew and
# 1 fF (the first entry of E0), and E2 within 0.5 %. The other values are
# set here, A and B past the bound on some runs and E0 and E2 inside it.
A  {{18.0 0.90} {2.0 0.10} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15}}
B  {{35.0 1.20} {9.0 0.40} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15} {1.0 0.05} {2.0 0.10} {3.0 0.15}}
E0 {{5.90 0.24} {4.56 0.18} {-2.20 -0.31} {1.10 0.52} {0.80 0.40} {-1.90 -0.09} {3.10 0.22} {-0.60 -0.20} {2.70 0.07} {-3.40 -0.61} {1.50 0.04}}
E2 {{0.42 0.02} {-0.31 -0.15} {0.18 0.03} {-0.45 -0.02} {0.27 0.14} {0.11 0.01} {-0.38 -0.03} {0.25 0.08} {0.49 0.01} {-0.12 -0.02}}
