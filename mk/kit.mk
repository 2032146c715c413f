# The kit: its name $(PDK) (default sky130A, also when set empty) and its folder $(PDK_ROOT)
# (default /opt/pdk), exported to every recipe. The top Makefile reads this first, by name (not
# through mk/*.mk's order): any other kit than sky130A, or a PDK_ROOT that does not hold it,
# stops make at parse time with one line, before any work (`make clean` excepted).
# src/kit.sh is the shell twin.
export PDK := $(or $(PDK),sky130A)
export PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifneq ($(PDK),sky130A)
$(error vetrama: kit $(PDK): not supported (vetrama's template is drawn for sky130A))
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc),)
$(error vetrama: kit $(PDK) not found under PDK_ROOT=$(PDK_ROOT))
endif
endif

# Checks (tests/checks/kit.sh): the refusals and their control.
CHECKS += kit-name kit-root kit-good
