* krait_capacitor
.subckt krait_capacitor CX VSS

* UNIT ARRAY
* 16 units of 28.8 um x 28.8 um at 1.5 fF/um2 give 1.25 pF each, 20 pF in
* all. Separate instances keep one mismatch draw per unit.
XC1 CX VSS cap_cmim w=28.8u l=28.8u
XC2 CX VSS cap_cmim w=28.8u l=28.8u
XC3 CX VSS cap_cmim w=28.8u l=28.8u
XC4 CX VSS cap_cmim w=28.8u l=28.8u
XC5 CX VSS cap_cmim w=28.8u l=28.8u
XC6 CX VSS cap_cmim w=28.8u l=28.8u
XC7 CX VSS cap_cmim w=28.8u l=28.8u
XC8 CX VSS cap_cmim w=28.8u l=28.8u
XC9 CX VSS cap_cmim w=28.8u l=28.8u
XC10 CX VSS cap_cmim w=28.8u l=28.8u
XC11 CX VSS cap_cmim w=28.8u l=28.8u
XC12 CX VSS cap_cmim w=28.8u l=28.8u
XC13 CX VSS cap_cmim w=28.8u l=28.8u
XC14 CX VSS cap_cmim w=28.8u l=28.8u
XC15 CX VSS cap_cmim w=28.8u l=28.8u
XC16 CX VSS cap_cmim w=28.8u l=28.8u

* WIRING
* Top-plate strap across the array.
XCW CX VSS cparasitic c=150f
.ends krait_capacitor
