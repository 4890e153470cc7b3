# encoding: UTF-8
# ------------------------------------------------------------------------------
# fa_mirror_x1.rb  layout of the 28-transistor mirror full adder
# ------------------------------------------------------------------------------

load File.join($root, "layout", "cell.rb")
load File.join($root, "layout", "row.rb")

cell = Wadsum::Cell.new("fa_mirror_x1", 20, $root)
Wadsum.draw_row(cell)

# ==============================================================================
# Devices
# ==============================================================================

# Left to right: CO inverter, carry stage (VSS A nab B con CI nc B VSS A nc),
# a break, sum stage (VSS A nq B VSS CI nq con sn CI ns2 B ns1 A VSS), and the
# S inverter. Each inverter sits beside the stage that drives it.
carry = %w(A B CI B A)
sum   = %w(A B CI con CI B A)
n_co, n_carry, n_sum, n_s = cell.chains(:nmos, 0.33, 0.48,
  [[0.74, %w(con)], [0.40, carry], [0.40, sum], [0.74, %w(sn)]])
p_co, p_carry, p_sum, p_s = cell.chains(:pmos, 0.33, 3.30,
  [[1.12, %w(con)], [0.72, carry], [0.72, sum], [1.12, %w(sn)]])

[[n_co, p_co], [n_carry, p_carry], [n_sum, p_sum], [n_s, p_s]].each do |nchain, pchain|
  (0...nchain.gates.size).each { |i| Wadsum.gate_link(cell, nchain, pchain, i) }
end

[[n_co, p_co, [1]], [n_carry, p_carry, [0, 4]], [n_sum, p_sum, [0, 2, 7]], [n_s, p_s, [0]]].each do |nchain, pchain, columns|
  Wadsum.to_rail(cell, nchain, columns)
  Wadsum.to_rail(cell, pchain, columns)
end

# lone internal columns are too small for Metal1 area
[[n_carry, 1], [n_sum, 5], [n_sum, 6]].each do |chain, i|
  cell.m1_vertical(chain.column_x(i), chain.bottom, chain.top, 0.24)
end

# ==============================================================================
# Gap tracks
# ==============================================================================

t1 = 1.14
t2 = 1.505
t3 = 1.895
t4 = 2.30
half  = Wadsum::M1_WIDTH / 2.0
track = Wadsum::TRACK_WIDTH

# joins a net's columns on track 1 (NMOS) and track 4 (PMOS)
strap = lambda do |nchain, pchain, columns, reach = nil|
  columns.each do |i|
    nchain.column_to(i, t1 + half)
    pchain.column_to(i, t4 - half)
  end
  xs = columns.map { |i| nchain.column_x(i) }
  xs << reach if reach
  cell.m1_horizontal(xs.min - half, xs.max + half, t1)
  cell.m1_horizontal(xs.min - half, xs.max + half, t4)
end

strap.call(n_carry, p_carry, [3, 5])
strap.call(n_sum, p_sum, [1, 3])

# con: carry column 2 to a link left of the stage, then the CO inverter gate
xj = n_carry.left
strap.call(n_carry, p_carry, [2], xj)
cell.m1_vertical(xj, t1 - half, t4 + half)
co_contact = n_co.gate_x(0) + 0.115
cell.poly_contact(co_contact, 1.70)
cell.m1(co_contact - half, 1.57, xj + half, 1.83)

# sn: sum column 4 to a link right of the stage, then the S inverter gate
xs = n_sum.right
strap.call(n_sum, p_sum, [4], xs)
cell.m1_vertical(xs, t1 - half, t4 + half)
s_contact = n_s.gate_x(0) - 0.15
cell.poly_contact(s_contact, 1.70)
cell.m1_horizontal(xs - half, s_contact + half, 1.70)
cell.rect(:m1, s_contact, 1.70, Wadsum::M1_WIDTH, 0.26)

# ==============================================================================
# Inputs
# ==============================================================================

# B runs along track 3 and CI along track 2, each up to its first gate in
# the sum stage
b_gates  = [n_carry.gate_x(1), n_carry.gate_x(3), n_sum.gate_x(1)]
ci_gates = [n_carry.gate_x(2), n_sum.gate_x(2)]
b_gates.each { |x| cell.poly_contact(x, t3) }
ci_gates.each { |x| cell.poly_contact(x, t2) }
cell.m1_horizontal(b_gates.min - 0.145, b_gates.max + 0.145, t3, track)
cell.m1_horizontal(ci_gates.min - 0.145, ci_gates.max + 0.145, t2, track)
cell.pin("B", b_gates.min - 0.145, t3 - track / 2, b_gates.max + 0.145, t3 + track / 2)
cell.pin("CI", ci_gates.min - 0.145, t2 - track / 2, ci_gates.max + 0.145, t2 + track / 2)

# con reaches the sum stage's con gate through Metal2 over the NMOS
k = n_sum.gate_x(3)
con_via = 1.10
low = 0.68
cell.poly_contact(k, t3)
cell.m1_horizontal(k - 0.295, k + 0.295, t3, track)
cell.via1(k, t3)
cell.via1(con_via, 1.70)
cell.box(:m2, con_via - track / 2, low - track / 2, con_via + track / 2, 1.70)
cell.m2_horizontal(con_via - track / 2, k + track / 2, low)
cell.box(:m2, k - track / 2, low - track / 2, k + track / 2, t3)

# The sum stage's second CI and B gates lie past con, so both arch over it in
# Metal2, CI inside B.
[[ci_gates.max, n_sum.gate_x(4), t2, 2.32, 0.5], [b_gates.max, n_sum.gate_x(5), t3, 2.74, 0.485]].each do |near, far, y, arch, reach|
  cell.poly_contact(far, y)
  cell.m1_horizontal(far - 0.145, far + reach, y, track)
  cell.via1(near, y)
  cell.via1(far, y)
  cell.m2_comb([[near, y], [far, y]], arch)
end

# A: the carry stage's last A gate and the sum stage's first share a poly
# bridge across the break, and Metal2 over the PMOS joins the bridge to the
# outer A gates. The bridge lies on the PMOS side, where the 0.72 um internal
# PMOS leaves room for a Via1 landing between track 3 and the diffusion.
bridge = 4.455
bridge_y = 2.285
left_a = n_carry.gate_x(4)
right_a = n_sum.gate_x(0)
cell.box(:poly, left_a - 0.065, bridge_y - 0.15, right_a + 0.065, bridge_y + 0.15)
cell.poly_contact(bridge, bridge_y)
cell.via1(bridge, bridge_y)
cell.m1_horizontal(bridge - 0.145, bridge + 0.355, bridge_y, track)

high = 3.16
a_first = n_carry.gate_x(0)
a_last  = n_sum.gate_x(6)
cell.poly_contact(a_first, t2)
cell.poly_contact(a_last, t2)
cell.m1_horizontal(a_first - 0.145, a_first + 0.32, t2, track)
cell.m1_horizontal(a_last - 0.34, a_last + 0.145, t2, track)
cell.via1(a_first, t2)
cell.via1(a_last, t2)
cell.m2_comb([[a_first, t2], [bridge, bridge_y], [a_last, t2]], high)
cell.pin("A", a_first - 0.145, t2 - track / 2, a_first + 0.32, t2 + track / 2)
cell.pin("A", a_last - 0.34, t2 - track / 2, a_last + 0.145, t2 + track / 2)

# ==============================================================================
# Outputs
# ==============================================================================

x = n_co.column_x(0)
cell.m1_vertical(x, n_co.top, p_co.bottom, track)
cell.pin("CO", x - track / 2, n_co.top, x + track / 2, p_co.bottom)

# S is widened left so that its Via1 positions fall on the 0.48 um grid
x = n_s.column_x(1)
cell.m1(9.015, n_s.top, x + half, p_s.bottom)
cell.pin("S", 9.015, n_s.top, x + half, p_s.bottom)

cell.write($out)
