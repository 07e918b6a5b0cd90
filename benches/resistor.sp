Reference resistor over temperature

.include ../cells/vtoi.spice

* Resistor under a fixed bias
vtop top 0 {vref}
xr top 0 0 vtoi_rref

.control
* Sweep in 1 C steps so that point 67 is 27 C
dc temp -40 125 1
let n = length(v(top))
let temp_c = vector(n) - 40
let r_total = -v(top)/i(vtop)
let r_rhigh = -v(xr.split)/i(vtop)
let r_rppd = r_total - r_rhigh

* Ratio to 27 C
let ratio = r_total/r_total[67]
let r_ratio_min = vecmin(ratio)
let r_ratio_max = vecmax(ratio)

* Worst distance from the least-squares line
let x = temp_c - 27
let x_mean = mean(x)
let y_mean = mean(ratio)
let slope = mean((x - x_mean)*(ratio - y_mean))/mean((x - x_mean)*(x - x_mean))
let r_residual_pct = 100*vecmax(abs(ratio - y_mean - slope*(x - x_mean)))

* Each section's TC1 and TC2 from the two ends of the sweep
let x_cold = -67
let x_hot = 98
let det = x_cold*x_hot*(x_hot - x_cold)
let rppd_cold = r_rppd[0]/r_rppd[67] - 1
let rppd_hot = r_rppd[n-1]/r_rppd[67] - 1
let rhigh_cold = r_rhigh[0]/r_rhigh[67] - 1
let rhigh_hot = r_rhigh[n-1]/r_rhigh[67] - 1
let rppd_tc2_ppm = 1e6*(x_cold*rppd_hot - x_hot*rppd_cold)/det
let rppd_tc1_ppm = 1e6*rppd_cold/x_cold - rppd_tc2_ppm*x_cold
let rhigh_tc2_ppm = 1e6*(x_cold*rhigh_hot - x_hot*rhigh_cold)/det
let rhigh_tc1_ppm = 1e6*rhigh_cold/x_cold - rhigh_tc2_ppm*x_cold

let r_kohm = r_total[67]/1000
let rhigh_share_pct = 100*r_rhigh[67]/r_total[67]
echo "r_kohm = $&r_kohm"
echo "rhigh_share_pct = $&rhigh_share_pct"
echo "r_ratio_min = $&r_ratio_min"
echo "r_ratio_max = $&r_ratio_max"
echo "r_residual_pct = $&r_residual_pct"
echo "rppd_tc1_ppm = $&rppd_tc1_ppm"
echo "rppd_tc2_ppm = $&rppd_tc2_ppm"
echo "rhigh_tc1_ppm = $&rhigh_tc1_ppm"
echo "rhigh_tc2_ppm = $&rhigh_tc2_ppm"
.endc
.end
