# fujara-rx lane model: the IBIS-AMI library (AMI_Init, AMI_GetWave, AMI_Close) and the fujara_model_* C API.
# Standard C++17 only; never -march=native.

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -fPIC -Wall -Wextra
LDFLAGS  := -shared
SRC      := lane.cpp params.cpp ami.cpp
HDR      := fujara_model.h lane.h
LIB      := build/libfujara_rx.so

all: $(LIB)

$(LIB): $(SRC) $(HDR) Makefile
	@mkdir -p build
	$(CXX) $(CXXFLAGS) $(LDFLAGS) -o $@ $(SRC)

clean:
	rm -rf build

.PHONY: all clean
