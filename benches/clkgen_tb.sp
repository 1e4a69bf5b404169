clkgen phase timing under the converter's phase load
.include $ROOT/build/phase_load.spice

* supply ramp and 40 MHz clock through a kit inverter
vdd vdd 0 pwl(0 0 2n {vdd})
vsrc src 0 pulse({vdd} 0 5n 50p 50p 12.45n 25n)
xin clk src vdd 0 sg13g2_inv_4

* generator with every gate that the phases drive in the converter
xdut clk phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vdd 0 clkgen
vch vch 0 pwl(0 0 2n {vdd/2})
xload phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb vch vdd 0 phase_load

.options method=gear reltol=1e-4
.save v(vdd) v(clk) v(phi1) v(phi1b) v(phi1d) v(phi1db) v(phi2) v(phi2b) v(phi2d) v(phi2db) v(stb)

.control
echo "clkgen_tb: three clock cycles under the full phase load"
tran 2p 62n 0 5p
meas tran vsup find v(vdd) at=10n
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup

* phases after the clock falls at 42.5 ns
meas tran clk_to_p1 trig v(clk) val=$&vh fall=1 td=40n targ v(phi1) val=$&vh fall=1 td=40n
meas tran p1_to_p1d trig v(phi1) val=$&vh fall=1 td=40n targ v(phi1d) val=$&vh fall=1 td=40n
meas tran p1d_to_p2 trig v(phi1d) val=$&vh fall=1 td=40n targ v(phi2) val=$&vh rise=1 td=40n
meas tran p1db_to_p2b trig v(phi1db) val=$&vh rise=1 td=40n targ v(phi2b) val=$&vh fall=1 td=40n
meas tran p2_to_p2d trig v(phi2) val=$&vh rise=1 td=40n targ v(phi2d) val=$&vh rise=1 td=40n
meas tran p1d_to_stb trig v(phi1d) val=$&vh fall=1 td=40n targ v(stb) val=$&vh rise=1 td=40n
meas tran stb_to_p2d trig v(stb) val=$&vh rise=1 td=40n targ v(phi2d) val=$&vh rise=1 td=40n
meas tran clk_to_p2d trig v(clk) val=$&vh fall=1 td=40n targ v(phi2d) val=$&vh rise=1 td=40n
meas tran p1_to_stb trig v(phi1) val=$&vh fall=1 td=40n targ v(stb) val=$&vh rise=1 td=40n
meas tran p2d_to_stb_fall trig v(phi2d) val=$&vh rise=1 td=40n targ v(stb) val=$&vh fall=1 td=40n

* phases after the clock rises at 55 ns
meas tran p2_to_p2d_fall trig v(phi2) val=$&vh fall=1 td=54n targ v(phi2d) val=$&vh fall=1 td=54n
meas tran p2_to_p1 trig v(phi2) val=$&vh fall=1 td=54n targ v(phi1) val=$&vh rise=1 td=54n
meas tran p2d_to_p1 trig v(phi2d) val=$&vh fall=1 td=54n targ v(phi1) val=$&vh rise=1 td=54n
meas tran p2db_to_p1b trig v(phi2db) val=$&vh rise=1 td=54n targ v(phi1b) val=$&vh fall=1 td=54n
meas tran p2d_to_p1d trig v(phi2d) val=$&vh fall=1 td=54n targ v(phi1d) val=$&vh rise=1 td=54n

* The window that the first integrator has: phi2d high, up to the fall of phi2, which opens its
* top-plate switches.
meas tran p2d_window trig v(phi2d) val=$&vh rise=1 td=40n targ v(phi2) val=$&vh fall=1 td=54n

* report delays in ns
foreach name clk_to_p1 p1_to_p1d p1d_to_p2 p1db_to_p2b p2_to_p2d p1d_to_stb p1_to_stb stb_to_p2d clk_to_p2d p2d_to_stb_fall p2_to_p2d_fall p2_to_p1 p2d_to_p1 p2db_to_p1b p2d_to_p1d p2d_window
  let value = 1e9 * $name
  echo "{$name}_ns = $&value"
end

* skew of each complement at both clock edges
meas tran sk1 trig v(phi1) val=$&vh fall=1 td=40n targ v(phi1b) val=$&vh rise=1 td=40n
meas tran sk2 trig v(phi1d) val=$&vh fall=1 td=40n targ v(phi1db) val=$&vh rise=1 td=40n
meas tran sk3 trig v(phi2) val=$&vh rise=1 td=40n targ v(phi2b) val=$&vh fall=1 td=40n
meas tran sk4 trig v(phi2d) val=$&vh rise=1 td=40n targ v(phi2db) val=$&vh fall=1 td=40n
meas tran sk5 trig v(phi1) val=$&vh rise=1 td=54n targ v(phi1b) val=$&vh fall=1 td=54n
meas tran sk6 trig v(phi1d) val=$&vh rise=1 td=54n targ v(phi1db) val=$&vh fall=1 td=54n
meas tran sk7 trig v(phi2) val=$&vh fall=1 td=54n targ v(phi2b) val=$&vh rise=1 td=54n
meas tran sk8 trig v(phi2d) val=$&vh fall=1 td=54n targ v(phi2db) val=$&vh rise=1 td=54n
let skew_max = 0
foreach name sk1 sk2 sk3 sk4 sk5 sk6 sk7 sk8
  let value = 1e12 * $name
  echo "skew_{$name}_ps = $&value"
  if abs($name) > skew_max
    let skew_max = abs($name)
  end
end
let skew_max_ps = 1e12 * skew_max
echo "skew_max_ps = $&skew_max_ps"

* slowest 10-90 % edge on any output
let edge_max = 0
foreach node phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db stb
  meas tran tr trig v($node) val=$&vlo rise=1 td=30n targ v($node) val=$&vhi rise=1 td=30n
  meas tran tf trig v($node) val=$&vhi fall=1 td=30n targ v($node) val=$&vlo fall=1 td=30n
  if tr > edge_max
    let edge_max = tr
  end
  if tf > edge_max
    let edge_max = tf
  end
end
let edge_max_ps = 1e12 * edge_max
echo "edge_max_ps = $&edge_max_ps"
.endc

.end
