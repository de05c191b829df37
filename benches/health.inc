* Wordlines, column selects and the domain for the health figures; the cells come from probe_cells.inc.
.save v(vpuf)
.save v(xcore.xanalog.xarr.wl0) v(xcore.xanalog.xarr.wl1) v(xcore.xanalog.xarr.wl2) v(xcore.xanalog.xarr.wl3)
.save v(xcore.xanalog.xarr.wl4) v(xcore.xanalog.xarr.wl5) v(xcore.xanalog.xarr.wl6) v(xcore.xanalog.xarr.wl7)
.save v(xcore.xanalog.xarr.wl8) v(xcore.xanalog.xarr.wl9) v(xcore.xanalog.xarr.wl10) v(xcore.xanalog.xarr.wl11)
.save v(xcore.xanalog.xarr.wl12) v(xcore.xanalog.xarr.wl13) v(xcore.xanalog.xarr.wl14) v(xcore.xanalog.xarr.wl15)
.save v(xcore.xanalog.xcol.sel0) v(xcore.xanalog.xcol.sel1) v(xcore.xanalog.xcol.sel2) v(xcore.xanalog.xcol.sel3)
