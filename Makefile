CELLS ?= buf_8 nor3_1 ebufn_4
ALL_CELLS = a2bb2o_1 mux2i_2 fa_1 ebufn_4 nor3_1 buf_8 inv_1 nand2_1
CORNER ?= typical
JOBS ?=
JOBS_OPTION = $(if $(JOBS),-jobs $(JOBS),)

.PHONY: library extract test grid clean

library: extract
	bin/jadel characterise -cells "$(CELLS)" -corner $(CORNER) $(JOBS_OPTION) -out liberty/$(CORNER)

extract:
	bin/jadel extract -cells "$(ALL_CELLS)"

grid:
	bin/jadel grid -cells "$(CELLS)" -corner $(CORNER) $(JOBS_OPTION)

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
