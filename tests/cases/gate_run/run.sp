* run at ss_hot, 1.8 v, 85 c
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include cells.spice
.end
