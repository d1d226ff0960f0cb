* fake cmrr deck: signed common-mode gain from a divider in the fake channel
.include ../circuits/laibex_channel.spice
.include fixture.spice
Vdd vdd 0 {vdd}
xdut vdd out laibex_channel
xload out laibex_load

.control
op
let cm_inphase_ppm = 60 - 360*v(out)
let cm_quadrature_ppm = 180*v(out)
let cmrr_db = -20*log10(sqrt(cm_inphase_ppm^2 + cm_quadrature_ppm^2)*1e-6)
echo "cm_inphase_ppm = $&cm_inphase_ppm"
echo "cm_quadrature_ppm = $&cm_quadrature_ppm"
echo "cmrr_db = $&cmrr_db"
.endc
.end
