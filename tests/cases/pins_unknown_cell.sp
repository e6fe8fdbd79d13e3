* Pin bench test: a deck that instantiates a cell the netlist does not hold
vdda vdda 0 1.8
xdut vdda 0 vin vout vref ibias en rst clamp nocell
.control
op
echo operating en high 0.45 0.45
.endc
.end
