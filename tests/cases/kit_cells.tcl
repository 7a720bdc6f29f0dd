# Kit cells beyond the locked eight that CI extracts in every run. Written by
# tests/tools/kit_cells.tcl from the kit CDL and the classes found by
# bin/jadel extract -kit at commit c4d533a. The rule: for each failure class of
# that survey, the cell with the fewest devices that showed it; and for each
# function family (drive strength, inverted inputs and output sense set aside)
# with three or more transistors of one kind in series, and no member among the
# locked eight, its member with the fewest devices. Ties go by name.

set cells {}
lappend cells a21oi_2          ;# netgen device count differs
lappend cells a31oi_1          ;# a31o family, three or more in series
lappend cells a32oi_1          ;# a32o family, three or more in series
lappend cells a41oi_1          ;# a41o family, three or more in series
lappend cells a211oi_1         ;# a211o family, three or more in series
lappend cells a221oi_1         ;# a221o family, three or more in series
lappend cells a222oi_1         ;# a222o family, three or more in series
lappend cells a311oi_1         ;# a311o family, three or more in series
lappend cells a2111oi_0        ;# a2111o family, three or more in series
lappend cells and2_0           ;# no resistor beyond a node holds the contact
lappend cells and2_1           ;# negative capacitor after spreading
lappend cells einvp_2          ;# terminal fragment with no resistor path
lappend cells macro_sparecell  ;# hierarchical layout
lappend cells mux2i_1          ;# two terminals of one device joined straight
lappend cells mux4_1           ;# mux4 family, three or more in series
lappend cells nand2b_2         ;# merged resistor smaller than its diffusion and contact
lappend cells nand3_1          ;# and3 family, three or more in series
lappend cells nand4_1          ;# and4 family, three or more in series
lappend cells nor4_1           ;# or4 family, three or more in series
lappend cells o31ai_1          ;# o31a family, three or more in series
lappend cells o32ai_1          ;# o32a family, three or more in series
lappend cells o41ai_1          ;# o41a family, three or more in series
lappend cells o211ai_1         ;# o211a family, three or more in series
lappend cells o221ai_1         ;# o221a family, three or more in series
lappend cells o311ai_0         ;# o311a family, three or more in series
lappend cells o2111ai_1        ;# o2111a family, three or more in series
lappend cells xnor3_1          ;# xor3 family, three or more in series
