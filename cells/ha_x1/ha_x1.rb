# encoding: UTF-8
# ------------------------------------------------------------------------------
# ha_x1.rb  layout of the 14-transistor half adder
# ------------------------------------------------------------------------------

load File.join($root, "layout", "cell.rb")
load File.join($root, "layout", "row.rb")

cell = Wadsum::Cell.new("ha_x1", 12, $root)
Wadsum.draw_row(cell)

# ==============================================================================
# Devices
# ==============================================================================

# Left to right: CO inverter, NAND2 (con nab VSS), OAI21 (nq VSS nq sn) and
# the S inverter, each parted from the next by a diffusion break. The NAND2
# has the widths of the inverters but keeps its own chain, because con leaves
# it on the left and the inputs must pass to the OAI21 on the right.
n_co, n_nand, n_oai, n_s = cell.chains(:nmos, 0.12, 0.48,
  [[0.74, %w(con)], [0.74, %w(B A)], [0.40, %w(A B con)], [0.74, %w(sn)]])
p_co, p_nand, p_oai, p_s = cell.chains(:pmos, 0.12, 3.30,
  [[1.12, %w(con)], [1.12, %w(B A)], [0.72, %w(A B con)], [1.12, %w(sn)]])

[[n_co, p_co], [n_nand, p_nand], [n_oai, p_oai], [n_s, p_s]].each do |nchain, pchain|
  (0...nchain.gates.size).each { |i| Wadsum.gate_link(cell, nchain, pchain, i) }
end

Wadsum.to_rail(cell, n_co, [1])
Wadsum.to_rail(cell, p_co, [1])
Wadsum.to_rail(cell, n_nand, [2])
Wadsum.to_rail(cell, p_nand, [0, 2])
Wadsum.to_rail(cell, n_oai, [1])
Wadsum.to_rail(cell, p_oai, [0, 3])
Wadsum.to_rail(cell, n_s, [0])
Wadsum.to_rail(cell, p_s, [0])

# ==============================================================================
# Gap tracks
# ==============================================================================

# Tracks 1 and 4 exist only over the narrow OAI21. Over the NAND2 the wide
# diffusions leave room for tracks 2 and 3 alone.
t1 = 1.14
t2 = 1.505
t3 = 1.895
t4 = 2.30
half  = Wadsum::M1_WIDTH / 2.0
track = Wadsum::TRACK_WIDTH

# nq
[0, 2].each { |i| n_oai.column_to(i, t1 + half) }
cell.m1_horizontal(n_oai.column_x(0) - half, n_oai.column_x(2) + half, t1)

# con: NAND2 NMOS column to a link left of the chain, PMOS column straight
# down to track 3, and track 3 on to the OAI21's con gate
xc = n_nand.left
cell.m1(xc - half, t1 - half, n_nand.column_x(0) + half, n_nand.top)
cell.m1_vertical(xc, t1 - half, t3 + track / 2)
p_nand.column_to(1, t3)
con_gate = n_oai.gate_x(2)
cell.poly_contact(con_gate, t3)
cell.m1_horizontal(xc - half, con_gate + 0.13, t3, track)

# CO inverter gate, reached by a poly strip so that the CO pin can widen to
# the 0.48 um grid
co_contact = 0.90
cell.poly_contact(co_contact, 1.70)
cell.box(:poly, n_co.gate_x(0), 1.55, co_contact, 1.85)
cell.m1(co_contact - half, 1.57, xc + half, 1.83)

# sn: OAI21 columns to a link right of the chain, then the S inverter gate
xs = n_oai.right
n_oai.column_to(3, t1 + half)
p_oai.column_to(2, t4 - half)
cell.m1_horizontal(n_oai.column_x(3) - half, xs + half, t1)
cell.m1_horizontal(p_oai.column_x(2) - half, xs + half, t4)
cell.m1_vertical(xs, t1 - half, t4 + half)
s_contact = 4.86
cell.poly_contact(s_contact, 1.70)
cell.box(:poly, s_contact, 1.55, n_s.gate_x(0), 1.85)
cell.m1(xs - half, 1.57, s_contact + half, 1.83)

# ==============================================================================
# Inputs
# ==============================================================================

# B runs along track 2 from the NAND2 gate to the OAI21 gate
b_left  = n_nand.gate_x(0)
b_right = n_oai.gate_x(1)
[b_left, b_right].each { |x| cell.poly_contact(x, t2) }
cell.m1_horizontal(b_left - 0.145, b_right + 0.145, t2, track)
cell.pin("B", b_left - 0.145, t2 - track / 2, b_right + 0.145, t2 + track / 2)

# A: the NAND2 gate and the OAI21 gate beside it share a poly bridge under
# track 3. The contact sits on the OAI21 gate between track 3 and the PMOS,
# where the 0.72 um PMOS leaves room for a 0.21 um landing.
a_left  = n_nand.gate_x(1)
a_right = n_oai.gate_x(0)
cell.box(:poly, a_left - 0.065, 1.89, a_right + 0.065, 2.04)
a_y = 2.29
cell.poly_contact(a_right, a_y)
cell.box(:poly, a_right - 0.15, 1.89, a_right, a_y)
a_x1 = p_nand.column_x(2) + half + 0.18
a_x2 = p_oai.column_x(2) - half - 0.18
cell.m1_horizontal(a_x1, a_x2, a_y, track)
cell.pin("A", a_x1, a_y - track / 2, a_x2, a_y + track / 2)

# ==============================================================================
# Outputs
# ==============================================================================

# Each output column widens towards its inverter gate in the gap, so that a
# Via1 position falls on the 0.48 um grid (x 0.48 and 5.28 um).
x = n_co.column_x(0)
cell.m1_vertical(x, n_co.top, p_co.bottom, track)
cell.m1(x, 1.40, 0.625, 2.00)
cell.pin("CO", x - track / 2, n_co.top, x + track / 2, p_co.bottom)
cell.pin("CO", x, 1.40, 0.625, 2.00)

x = n_s.column_x(1)
cell.m1_vertical(x, n_s.top, p_s.bottom, track)
cell.m1(5.135, 1.40, x, 2.00)
cell.pin("S", x - track / 2, n_s.top, x + track / 2, p_s.bottom)
cell.pin("S", 5.135, 1.40, x, 2.00)

cell.write($out)
