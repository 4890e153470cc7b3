# encoding: UTF-8
# ------------------------------------------------------------------------------
# maj3_x1.rb  layout of the majority cell
# ------------------------------------------------------------------------------

load File.join($root, "layout", "cell.rb")
load File.join($root, "layout", "row.rb")

cell = Wadsum::Cell.new("maj3_x1", 9, $root)
Wadsum.draw_row(cell)

# ==============================================================================
# Devices
# ==============================================================================

# Carry stage as one Euler path (nc A VSS B nc C xn B nab A VSS), then a
# diffusion break before the wider inverter.
carry = %w(A B C B A)
n_carry, n_inv = cell.chains(:nmos, 0.12, 0.48, [[0.40, carry], [0.74, %w(xn)]])
p_carry, p_inv = cell.chains(:pmos, 0.12, 3.30, [[0.74, carry], [1.12, %w(xn)]])

(0...carry.size).each { |i| Wadsum.gate_link(cell, n_carry, p_carry, i) }
Wadsum.gate_link(cell, n_inv, p_inv, 0)

Wadsum.to_rail(cell, n_carry, [1, 5])
Wadsum.to_rail(cell, p_carry, [1, 5])
Wadsum.to_rail(cell, n_inv, [0])
Wadsum.to_rail(cell, p_inv, [0])

# ==============================================================================
# Gap tracks
# ==============================================================================

t1 = 1.14
t2 = 1.505
t3 = 1.895
t4 = 2.30
half = Wadsum::M1_WIDTH / 2.0

# nc and pc
[0, 2].each do |i|
  n_carry.column_to(i, t1 + half)
  p_carry.column_to(i, t4 - half)
end
cell.m1_horizontal(n_carry.column_x(0) - half, n_carry.column_x(2) + half, t1)
cell.m1_horizontal(p_carry.column_x(0) - half, p_carry.column_x(2) + half, t4)

# xn from both halves of the carry stage to the inverter gate
xj = 2.97
n_carry.column_to(3, t1 + half)
p_carry.column_to(3, t4 - half)
cell.m1_horizontal(n_carry.column_x(3) - half, xj + half, t1)
cell.m1_horizontal(p_carry.column_x(3) - half, xj + half, t4)
cell.m1_vertical(xj, t1 - half, t4 + half)
contact_x = n_inv.gate_x(0) - 0.115
contact_y = 1.70
cell.poly_contact(contact_x, contact_y)
cell.m1_horizontal(xj - half, contact_x + half, contact_y)
cell.rect(:m1, contact_x, contact_y, Wadsum::M1_WIDTH, 0.26)

# nab alone is too small for Metal1 area
cell.m1_vertical(n_carry.column_x(4), n_carry.bottom, n_carry.top, 0.24)

# ==============================================================================
# Inputs
# ==============================================================================

# A joins its two gates through Metal2 over the PMOS, clear of the Via1
# positions of B and C on tracks 2 and 3
track = Wadsum::TRACK_WIDTH
cell.poly_contact(n_carry.gate_x(0), t2)
cell.poly_contact(n_carry.gate_x(4), t2)
cell.m1_horizontal(0.335, 1.105, t2, track)
cell.m1_horizontal(2.245, 2.71, t2, track)
cell.via1(n_carry.gate_x(0), t2)
cell.via1(n_carry.gate_x(4), t2)
cell.m2_comb([[n_carry.gate_x(0), t2], [n_carry.gate_x(4), t2]], 3.16)
cell.pin("A", 0.335, t2 - track / 2, 1.105, t2 + track / 2)

cell.poly_contact(n_carry.gate_x(1), t3)
cell.poly_contact(n_carry.gate_x(3), t3)
cell.m1_horizontal(0.815, 2.20, t3, track)
cell.pin("B", 0.815, t3 - track / 2, 2.20, t3 + track / 2)

cell.poly_contact(n_carry.gate_x(2), t2)
cell.m1_horizontal(1.295, 2.065, t2, track)
cell.pin("C", 1.295, t2 - track / 2, 2.065, t2 + track / 2)

# ==============================================================================
# Output
# ==============================================================================

x = n_inv.column_x(1)
cell.m1_vertical(x, n_inv.top, p_inv.bottom, track)
cell.pin("X", x - track / 2, n_inv.top, x + track / 2, p_inv.bottom)

cell.write($out)
