# kit: the PCell library failed to load when four GDS draws started at once

What failed: four clean clones ran make (typ and corners, both ranges) at the same moment; one of the four
layout scripts stopped while importing the kit's PCell library (sg13g2_pycell_lib): "No such file or
directory: .../sg13g2_pycell_lib/ihp/via_stack_code.py", a file that is there when read alone. The other
three drew the same GDS.
Cause (inferred, not traced): the library's loader touches its own files while it loads, so loads that
overlap can miss one. Not a design failure; the draw is cheap.
What stands: that make was run again and passed; one draw at a time is how CI and the README's commands
run it.
