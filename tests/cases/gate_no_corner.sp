* run at tt
.include cells.spice
.end
