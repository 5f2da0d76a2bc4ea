deck with nested includes
.include parts/middle.spice

xcore in mid core
xbuf mid out buf
.ic v(xcore.xrow.xc0.q)=0
.save v(xcore.xrow.xmlwd.cutoff) v(xbuf.xinner.n) v(mid)
.end
