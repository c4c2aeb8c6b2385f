# ---------------------------------------------------------------
# config.mk : OpenROAD-flow-scripts set-up of ident_block
# ---------------------------------------------------------------

export DESIGN_NAME     = ident_block
export DESIGN_NICKNAME = ident_block
export PLATFORM        = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/rtl/ident_block.v $(BLOCK_DIR)/rtl/lfsr16.v
export SDC_FILE      = $(BLOCK_DIR)/ident_block.sdc

# the library's views
export ADDITIONAL_LEFS  = $(ROOT_DIR)/lef/ump_c2_1.lef $(ROOT_DIR)/lef/ump_hsc_1.lef $(ROOT_DIR)/lef/ump_mutex_1.lef
export ADDITIONAL_LIBS  = $(ROOT_DIR)/lib/umpirecells__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(ROOT_DIR)/build/gds/ump_c2_1.gds $(ROOT_DIR)/build/gds/ump_hsc_1.gds \
                          $(ROOT_DIR)/build/gds/ump_mutex_1.gds
export ADDITIONAL_SITES = unithddbl

# floorplan
export DIE_AREA            = 0 0 60 60
export CORE_AREA           = 5 5 55 55
export PLACE_DENSITY       = 0.45
export POST_FLOORPLAN_TCL  = $(BLOCK_DIR)/floorplan.tcl

export OR_SEED = 1
