<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>poshcells PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># ============================================================================
# poshcells.lym  registers the poshcells PCell library
# ============================================================================
import os
import sys

root = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
if root not in sys.path:
    sys.path.insert(0, root)

from poshcells import library

library.register()
</text>
</klayout-macro>
