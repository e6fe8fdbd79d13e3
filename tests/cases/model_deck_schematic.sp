* Deck of a model bench test that reaches past the netlist to a block's own schematic
.include ../../circuits/preamp_opamp.spice
.end
