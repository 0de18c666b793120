PYTHON ?= python3
BUILD := build

.PHONY: all clean
all:

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf $(BUILD)
