# A damaged block design (tests/test_kit.py): block/config.mk with the tech LEF taken from the ORFS
# platform's copy instead of the kit's. msr.block.flow.check_kit must refuse it in one line.
include $(dir $(lastword $(MAKEFILE_LIST)))../../block/config.mk
export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
