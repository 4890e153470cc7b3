# encoding: UTF-8
# ------------------------------------------------------------------------------
# unequal_neighbours.rb  chains of unequal width asked to share diffusion
# ------------------------------------------------------------------------------

load File.join($root, "layout", "cell.rb")
load File.join($root, "layout", "row.rb")

cell = Wadsum::Cell.new("unequal_neighbours", 12, $root)
Wadsum.draw_row(cell)

# 0.74, 0.50, 0.74 um NMOS, each asking to share its left column
cell.chains(:nmos, 0.12, 0.48, [[0.74, %w(A)], [0.50, %w(B), true], [0.74, %w(C), true]])

# two equal 1.12 um PMOS that may share
cell.chains(:pmos, 0.12, 3.30, [[1.12, %w(A)], [1.12, %w(B), true]])

cell.write($out)
