# Optional C kernels for apex-grid. Builds ../build/libapexgrid_c.so
# (call from the top level as: $(MAKE) -C csrc).

CC       = gcc
TCL_INC  ?= /usr/include/tcl8.6
TCL_STUB ?= -ltclstub8.6
CFLAGS   ?= -O2
ALL_CFLAGS = $(CFLAGS) -fPIC -Wall -DUSE_TCL_STUBS -I$(TCL_INC)

BUILD = ../build
LIB   = $(BUILD)/libapexgrid_c.so
SRCS  = rawcol.c glitchode.c rangecode.c

.PHONY: all clean

all: $(LIB)

$(LIB): $(SRCS) Makefile
	mkdir -p $(BUILD)
	$(CC) $(ALL_CFLAGS) -shared -o $@ $(SRCS) $(LDFLAGS) $(TCL_STUB)

clean:
	rm -f $(LIB)
