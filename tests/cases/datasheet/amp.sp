amplifier around the drawn core
.include cells/rfcore.spice
.end
