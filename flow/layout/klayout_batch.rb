# klayout_batch.rb: the kit's KLayout DRC deck (sky130A_mr.drc) on several leaves in ONE deck
# run (KLayout's start-up and the deck's per-run overhead are most of a small leaf's DRC
# time). Each leaf's GDS top cell is flattened into its own cell L_<leaf> of a new layout,
# the cells placed side by side 30 um apart (far beyond any rule's reach) under a top cell
# KBATCH, that layout written as <merged>.gds and checked by the deck as a stand-alone run
# would be (the deck's text evaluated in a DRC engine, as KLayout runs a .drc script). Each
# marker is then given to its leaf: by the cell it was reported in (L_<leaf>), else by its
# position.
# Usage (from flow/layout/common.tcl, ::lay::klayout_batch):
#   klayout -b -r klayout_batch.rb -rd deck=<deck> -rd jobs=<file> -rd merged=<gds>
#           -rd report=<lyrdb> -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=N
# jobs: one line per leaf, "<gds> <top cell>". Prints per leaf
#   "KLBATCH COUNT <leaf> <items> <category>=<n> ..." or "KLBATCH ERROR <leaf> <message>",
# and "KLBATCH DONE" at the end.
deck = $deck
gap = 30.0
leaves = []
ly = RBA::Layout.new
top = nil
x = 0.0
errors = {}
File.readlines($jobs).each do |line|
  gds, leaf = line.split
  next unless leaf
  begin
    src = RBA::Layout.new
    src.read(gds)
    c = src.cell(leaf)
    raise "no cell #{leaf} in #{gds}" unless c
    if top.nil?
      ly.dbu = src.dbu
      top = ly.create_cell("KBATCH")
    end
    raise "#{gds}: database unit #{src.dbu} differs from #{ly.dbu}" if (src.dbu - ly.dbu).abs > 1e-12
    c.flatten(true)
    tgt = ly.create_cell("L_#{leaf}")
    tgt.copy_tree(c)
    bb = tgt.dbbox
    raise "#{leaf} is empty" if bb.empty?
    dx = x - bb.left
    top.insert(RBA::DCellInstArray.new(tgt.cell_index, RBA::DTrans.new(dx, 0.0)))
    leaves << [leaf, x, x + bb.width]
    x += bb.width + gap
  rescue Exception => e
    errors[leaf] = e.to_s.gsub(/\s+/, ' ')
  end
end
errors.each { |leaf, m| STDOUT.puts "KLBATCH ERROR #{leaf} #{m}" }
if !leaves.empty?
  ly.write($merged)
  $input = $merged
  $top_cell = "KBATCH"
  text = File.read(deck)
  eng = DRC::DRCEngine.new
  eng._start("DRC: #{deck}")
  ok = true
  begin
    eng.instance_eval(text, deck)
    eng._finish
  rescue Exception => e
    ok = false
    leaves.each { |l| STDOUT.puts "KLBATCH ERROR #{l[0]} deck failed: #{e.to_s.gsub(/\s+/, ' ')}" }
  end
  if ok
    counts = {}
    leaves.each { |l| counts[l[0]] = {} }
    rdb = RBA::ReportDatabase.new("kbatch")
    rdb.load($report)
    rdb.each_item do |item|
      cat = rdb.category_by_id(item.category_id).path.gsub(/\s+/, '_').delete("'")
      cname = rdb.cell_by_id(item.cell_id).name
      owner = nil
      if cname =~ /^L_(.+)$/ && counts.has_key?($1)
        owner = $1
      else
        # by position (top-cell coordinates): the leaf whose x span holds the marker's centre
        bx = nil
        item.each_value do |v|
          g = if v.is_polygon? then v.polygon.bbox
              elsif v.is_box? then v.box
              elsif v.is_edge? then v.edge.bbox
              elsif v.is_edge_pair? then v.edge_pair.bbox
              elsif v.is_path? then v.path.bbox
              end
          bx = g if g && bx.nil?
        end
        if bx
          xc = bx.center.x
          l = leaves.find { |t| xc >= t[1] - gap / 2 && xc <= t[2] + gap / 2 }
          owner = l[0] if l
        end
      end
      if owner
        counts[owner][cat] = (counts[owner][cat] || 0) + 1
      else
        # a marker of no leaf counts against every leaf
        counts.each_key { |k| counts[k][cat] = (counts[k][cat] || 0) + 1 }
      end
    end
    leaves.each do |l|
      c = counts[l[0]]
      n = c.values.inject(0, :+)
      STDOUT.puts "KLBATCH COUNT #{l[0]} #{n} " + c.map { |k, v| "#{k}=#{v}" }.join(" ")
    end
  end
end
STDOUT.puts "KLBATCH DONE"
STDOUT.flush
