# encoding: UTF-8
# ------------------------------------------------------------------------------
# row.rb  rails, ties, wells, implants and boundary of a row cell
# ------------------------------------------------------------------------------

module Wadsum

  def self.draw_row(cell)
    row = cell.row
    width = cell.width
    height = row["site"]["height"]

    # boundary
    boundary = row["boundary"]
    pr = cell.layout.layer(boundary["layer"], boundary["datatype"])
    cell.top.shapes(pr).insert(RBA::Box.new(0, 0, cell.nm(width), cell.nm(height)))

    # rails and their pins
    half = row["rail"]["width"] / 2.0
    { "VSS" => row["rail"]["vss_y"], "VDD" => row["rail"]["vdd_y"] }.each do |name, y|
      cell.box(:m1, 0, y - half, width, y + half)
      cell.pin(name, 0, y - half, width, y + half)
    end

    # ties under the rails
    tie = row["tie"]
    [row["rail"]["vss_y"], row["rail"]["vdd_y"]].each do |y|
      cell.box(:activ, 0, y - tie["activ_height"] / 2.0, width, y + tie["activ_height"] / 2.0)
      x = tie["contact_first_x"]
      while x + tie["contact"] / 2.0 <= width
        cell.rect(:cont, x, y, tie["contact"], tie["contact"])
        x += tie["contact_pitch"]
      end
    end

    # well and implants
    nwell = row["nwell"]
    cell.box(:nwell, -nwell["overhang_x"], nwell["bottom"], width + nwell["overhang_x"], nwell["top"])
    psd = row["psd"]
    cell.box(:psd, -psd["overhang_x"], psd["tie_bottom"], width + psd["overhang_x"], psd["tie_top"])
    cell.box(:psd, -psd["overhang_x"], psd["pmos_bottom"], width + psd["overhang_x"], psd["pmos_top"])
  end

  # Power columns of a chain run straight into the rail beside them
  def self.to_rail(cell, chain, columns)
    row = cell.row
    half = row["rail"]["width"] / 2.0
    columns.each do |i|
      if chain.type == :nmos
        chain.column_to(i, row["rail"]["vss_y"] + half)
      else
        chain.column_to(i, row["rail"]["vdd_y"] - half)
      end
    end
  end
end
