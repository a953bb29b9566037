* Loop filter cells for the filter_values test: a decoy cell first, then lf as xschem netlists it.
.subckt lf_old VCTRL VTUNE PRESET VDDL VSS
R1 VCTRL NZ {9.99k*rfac}
C1 NZ VSS {999p*cfac}
C2 VCTRL VSS {9.99p*cfac}
R3 VCTRL VTUNE {9.99k*rfac}
C3 VTUNE VSS {9.99p*cfac}
.ends

.subckt lf VCTRL VTUNE PRESET VDDL VSS
*.PININFO VCTRL:B VTUNE:O PRESET:I VDDL:B VSS:B
R1 VCTRL NZ {1.31k*rfac}
C1 NZ VSS {135p*cfac}
C2 VCTRL VSS {3.46p*cfac}
R3 VCTRL VTUNE {1.74k*rfac}
C3 VTUNE VSS {1.16p*cfac}
RTOP NTOP VCTRL {400*rfac}
RBOT VCTRL NBOT {400*rfac}
NNTG VCTRL PRESET NZ VSS nmos_slvt l=20n nfin=64
.ends
