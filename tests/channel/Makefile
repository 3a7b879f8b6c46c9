# The bench channels' own test and their loss plot.
#   make -C tests/channel test   build ../../build/tests/channel/test_channel and run it: the transient
#                                pulse response of each bench channel (benches/models/channel.sp,
#                                channel_3db.sp, channel_16db.sp) against an inverse DFT of
#                                its S21 from .ac (runs ngspice; "N passed, N failed")
#   make -C tests/channel plot   regenerate docs/plots/channel_loss.png (the three channels): ngspice runs channel_loss.sp
#                                into ../../build/tests/channel/channel_loss.dat, gnuplot draws it
#   make -C tests/channel clean
CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -pedantic
ROOT     := $(abspath ../..)
BUILD    := $(ROOT)/build/tests/channel
NGSPICE  ?= ngspice

.PHONY: all test plot clean
all: $(BUILD)/test_channel

$(BUILD)/test_channel: test_channel.cpp $(ROOT)/tools/rawfile.cpp $(ROOT)/tools/rawfile.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/tools -DROOT_DIR='"$(ROOT)"' test_channel.cpp $(ROOT)/tools/rawfile.cpp -o $@

test: $(BUILD)/test_channel
	NGSPICE=$(NGSPICE) $(BUILD)/test_channel

# The plot's data: the deck with $ROOT replaced, run in the build folder; a failed run leaves no data file.
plot: | $(BUILD)
	rm -f $(BUILD)/channel_loss.dat
	sed 's|$$ROOT|$(ROOT)|g' channel_loss.sp > $(BUILD)/channel_loss.sp
	cd $(BUILD) && $(NGSPICE) -b channel_loss.sp > channel_loss.log 2>&1 || { tail -n 20 channel_loss.log; exit 1; }
	test -s $(BUILD)/channel_loss.dat
	cd $(ROOT) && gnuplot -e "datafile='$(BUILD)/channel_loss.dat'" docs/plots/channel_loss.gp

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
