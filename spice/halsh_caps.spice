* halsh sampling capacitors
.subckt halsh_caps SIGP SUMP SIGN SUMN OUTP OUTN VSS

* sampling array, 14.5 um units, rows ABBA BAAB ABBA BAAB
XA11 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB12 SUMN SIGN cap_cmim w=14.5u l=14.5u
XB13 SUMN SIGN cap_cmim w=14.5u l=14.5u
XA14 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB21 SUMN SIGN cap_cmim w=14.5u l=14.5u
XA22 SUMP SIGP cap_cmim w=14.5u l=14.5u
XA23 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB24 SUMN SIGN cap_cmim w=14.5u l=14.5u
XA31 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB32 SUMN SIGN cap_cmim w=14.5u l=14.5u
XB33 SUMN SIGN cap_cmim w=14.5u l=14.5u
XA34 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB41 SUMN SIGN cap_cmim w=14.5u l=14.5u
XA42 SUMP SIGP cap_cmim w=14.5u l=14.5u
XA43 SUMP SIGP cap_cmim w=14.5u l=14.5u
XB44 SUMN SIGN cap_cmim w=14.5u l=14.5u

* dummy ring, 20 units
XD01 VSS VSS cap_cmim w=14.5u l=14.5u
XD02 VSS VSS cap_cmim w=14.5u l=14.5u
XD03 VSS VSS cap_cmim w=14.5u l=14.5u
XD04 VSS VSS cap_cmim w=14.5u l=14.5u
XD05 VSS VSS cap_cmim w=14.5u l=14.5u
XD06 VSS VSS cap_cmim w=14.5u l=14.5u
XD07 VSS VSS cap_cmim w=14.5u l=14.5u
XD08 VSS VSS cap_cmim w=14.5u l=14.5u
XD09 VSS VSS cap_cmim w=14.5u l=14.5u
XD10 VSS VSS cap_cmim w=14.5u l=14.5u
XD11 VSS VSS cap_cmim w=14.5u l=14.5u
XD12 VSS VSS cap_cmim w=14.5u l=14.5u
XD13 VSS VSS cap_cmim w=14.5u l=14.5u
XD14 VSS VSS cap_cmim w=14.5u l=14.5u
XD15 VSS VSS cap_cmim w=14.5u l=14.5u
XD16 VSS VSS cap_cmim w=14.5u l=14.5u
XD17 VSS VSS cap_cmim w=14.5u l=14.5u
XD18 VSS VSS cap_cmim w=14.5u l=14.5u
XD19 VSS VSS cap_cmim w=14.5u l=14.5u
XD20 VSS VSS cap_cmim w=14.5u l=14.5u

* output capacitor, two 1 pF halves in opposite orientation
XCO1 OUTP OUTN cap_cmim w=25.8u l=25.8u
XCO2 OUTN OUTP cap_cmim w=25.8u l=25.8u

.ends halsh_caps
