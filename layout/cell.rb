# encoding: UTF-8
# ------------------------------------------------------------------------------
# cell.rb  drawing primitives and device chains for wadsum cells
# ------------------------------------------------------------------------------

require "yaml"

module Wadsum

  LAYERS = {
    activ:  [1, 0],
    poly:   [5, 0],
    cont:   [6, 0],
    m1:     [8, 0],
    m1pin:  [8, 2],
    m1text: [8, 25],
    m2:     [10, 0],
    psd:    [14, 0],
    via1:   [19, 0],
    nwell:  [31, 0],
  }

  # PCell geometry of a single-finger SG13_dev device (L = 0.13 um, W >= 0.30 um)
  GATE_PITCH   = 0.51
  COLUMN_WIDTH = 0.30
  GATE_OFFSET  = 0.34
  GATE_LENGTH  = 0.13
  GATE_ENDCAP  = 0.18
  ACTIV_SPACE  = 0.21

  # Cont, Via1 and pad sizes
  CONT         = 0.16
  POLY_ENCLOSE = 0.07
  VIA1         = 0.19
  M1_WIDTH     = 0.16
  TRACK_WIDTH  = 0.21

  # ==============================================================================
  # Cell builder
  # ==============================================================================

  class Cell

    attr_reader :layout, :top, :row, :width

    def initialize(name, sites, root)
      @row = YAML.load_file(File.join(root, "tech", "row.yaml"))
      @layout = RBA::Layout.new
      @layout.dbu = 0.001
      @layout.technology_name = "sg13g2"
      @top = @layout.create_cell(name)
      @width = (sites * @row["site"]["width"]).round(3)
      @library = RBA::Library.library_by_name("SG13_dev")
      raise "SG13_dev PCell library is not loaded" unless @library
      @variants = {}
    end

    def layer(key)
      number, datatype = LAYERS.fetch(key)
      @layout.layer(number, datatype)
    end

    def nm(value)
      (value * 1000).round
    end

    def box(key, x1, y1, x2, y2)
      xl, xh = [x1, x2].minmax
      yl, yh = [y1, y2].minmax
      @top.shapes(layer(key)).insert(RBA::Box.new(nm(xl), nm(yl), nm(xh), nm(yh)))
    end

    # centred rectangle
    def rect(key, x, y, width, height)
      box(key, x - width / 2.0, y - height / 2.0, x + width / 2.0, y + height / 2.0)
    end

    def label(key, text, x, y)
      @top.shapes(layer(key)).insert(RBA::Text.new(text, nm(x), nm(y)))
    end

    # ==============================================================================
    # Devices
    # ==============================================================================

    # Parameters go by position: under klayout -b a Ruby caller sees no parameter
    # declarations of the Python PCells, so a name hash would be ignored.
    def device(type, width)
      key = [type, width]
      return @variants[key] if @variants[key]
      model = type == :nmos ? "sg13_lv_nmos" : "sg13_lv_pmos"
      w = format("%.3fu", width).encode("UTF-8")
      values = ["8", "Selected", model, w, w, "0.13u", "0.15u", "0.13u", "1", "1", ""]
      index = @layout.add_pcell_variant(@library, @library.layout.pcell_id(type.to_s), values)
      cell = @layout.cell(index)
      expected = RBA::Box.new(0, 0, nm(GATE_PITCH + COLUMN_WIDTH), nm(width))
      activ = cell.bbox_per_layer(layer(:activ))
      raise "#{type} PCell of #{width} um drew #{activ}, not #{expected}" unless activ == expected
      @variants[key] = index
    end

    # A chain of single-finger devices whose neighbours overlap their shared
    # source and drain columns exactly; all fingers of a chain have one width.
    def chain(type, x, y, width, gates)
      index = device(type, width)
      gates.each_with_index do |_, i|
        trans = RBA::Trans.new(nm(x + i * GATE_PITCH), nm(y))
        @top.insert(RBA::CellInstArray.new(index, trans))
      end
      Chain.new(self, type, x, y, width, gates)
    end

    # Chains placed left to right from x, NMOS on a common bottom edge and PMOS
    # on a common top edge. A segment shares its first column with its left
    # neighbour only when it asks to and both have one width; unequal PCells
    # overlapped at a column merge their contacts into shapes the deck rejects,
    # so any other pair is parted by a diffusion break.
    def chains(type, x, edge, segments)
      placed = []
      segments.each do |width, gates, share|
        unless placed.empty?
          last = placed.last
          x = if share && (last.width - width).abs < 1e-9
                last.right - COLUMN_WIDTH
              else
                last.right + ACTIV_SPACE
              end
        end
        y = type == :nmos ? edge : (edge - width).round(3)
        placed << chain(type, x, y, width, gates)
      end
      placed
    end

    # ==============================================================================
    # Wiring
    # ==============================================================================

    def m1(x1, y1, x2, y2)
      box(:m1, x1, y1, x2, y2)
    end

    # vertical Metal1 strip of the standard width centred on x
    def m1_vertical(x, y1, y2, width = M1_WIDTH)
      box(:m1, x - width / 2.0, y1, x + width / 2.0, y2)
    end

    # horizontal Metal1 strip centred on y
    def m1_horizontal(x1, x2, y, height = M1_WIDTH)
      box(:m1, x1, y - height / 2.0, x2, y + height / 2.0)
    end

    # Cont on poly with its poly pad; the Metal1 landing is left to the caller
    def poly_contact(x, y)
      rect(:cont, x, y, CONT, CONT)
      pad = CONT + 2 * POLY_ENCLOSE
      rect(:poly, x, y, pad, pad)
    end

    # Via1 with Metal1 and Metal2 landings, 0.05 um endcaps along x
    def via1(x, y)
      rect(:via1, x, y, VIA1, VIA1)
      rect(:m1, x, y, VIA1 + 0.10, VIA1 + 0.02)
      rect(:m2, x, y, VIA1 + 0.10, VIA1 + 0.02)
    end

    def m2_horizontal(x1, x2, y, height = TRACK_WIDTH)
      box(:m2, x1, y - height / 2.0, x2, y + height / 2.0)
    end

    # Metal2 rising from each (x, y) landing to one horizontal at height
    def m2_comb(landings, height)
      half = TRACK_WIDTH / 2.0
      landings.each { |x, y| box(:m2, x - half, y, x + half, height + half) }
      xs = landings.map(&:first)
      m2_horizontal(xs.min - half, xs.max + half, height)
    end

    def pin(name, x1, y1, x2, y2)
      box(:m1pin, x1, y1, x2, y2)
      label(:m1text, name, (x1 + x2) / 2.0, (y1 + y2) / 2.0)
    end

    def write(path)
      @layout.write(path)
    end
  end

  # ==============================================================================
  # Device chain
  # ==============================================================================

  class Chain

    attr_reader :type, :x, :y, :width, :gates

    def initialize(cell, type, x, y, width, gates)
      @cell, @type, @x, @y, @width, @gates = cell, type, x, y, width, gates
    end

    def column_x(i)
      @x + COLUMN_WIDTH / 2.0 + i * GATE_PITCH
    end

    def gate_x(i)
      @x + GATE_OFFSET + GATE_LENGTH / 2.0 + i * GATE_PITCH
    end

    def bottom
      @y
    end

    def top
      @y + @width
    end

    def left
      @x
    end

    def right
      @x + COLUMN_WIDTH + @gates.size * GATE_PITCH
    end

    def poly_top
      top + GATE_ENDCAP
    end

    def poly_bottom
      bottom - GATE_ENDCAP
    end

    # column Metal1 extended down to y (or up, when y lies above the chain)
    def column_to(i, y)
      x = column_x(i)
      if y < bottom
        @cell.m1_vertical(x, y, bottom)
      else
        @cell.m1_vertical(x, top, y)
      end
    end
  end

  # Gate poly from an NMOS chain's finger up to the aligned PMOS finger
  def self.gate_link(cell, nchain, pchain, i)
    x = nchain.gate_x(i)
    raise "gate #{i} of the NMOS and PMOS chains are not aligned" unless (pchain.gate_x(i) - x).abs < 1e-6
    half = GATE_LENGTH / 2.0
    cell.box(:poly, x - half, nchain.poly_top, x + half, pchain.poly_bottom)
  end
end
