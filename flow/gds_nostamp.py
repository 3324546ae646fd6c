# KLayout batch script: write a GDS again in place without time stamps (ORFS's def2stream.py
# stamps the time of the merge into the library and every cell header), so that the same
# block gives the same bytes.   klayout -zz -rd gds=FILE -r gds_nostamp.py
import klayout.db as kdb

layout = kdb.Layout()
layout.read(gds)  # noqa: F821 (set by -rd)
options = kdb.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(gds + ".nostamp", options)  # noqa: F821
