# ORFS's own gcd on sky130hs with the trimsizer library added through the
# dist folder's platform fragment, as a user would do it (make orfs):
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> TRIMSIZER_DIST=<dist folder>
# TRIMSIZER_DIST: build/dist/trimsizer-<VERSION> (make dist)
include $(FLOW_HOME)/designs/sky130hs/gcd/config.mk
include $(TRIMSIZER_DIST)/orfs/config.mk
