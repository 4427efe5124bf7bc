* Bench pin models

* ROUTE
* A short on-die route from a macro pin to a bench resistor: 5 Ohm in
* series and 0.1 pF at each end. cpin sets the end capacitance.
.subckt krait_route PIN FAR VSS cpin=0.1p
RROUTE PIN FAR 5
CPIN PIN VSS {cpin}
CFAR FAR VSS {cpin}
.ends krait_route

* SUPPLY
* The supply enters through 0.5 Ohm.
.subckt krait_supply VDDPIN VSS VSRC
RSUP VSRC VDDPIN 0.5
.ends krait_supply
