# Design notes

Each entry records a design failure that was met, its cause and its fix.

## 1 Netlists written against the wrong kit

The leaf netlists came out with every device marked missing. The Makefile took the kit name from the environment, where another kit is the default on this machine, so xschem loaded the wrong symbol libraries. The kit is now fixed in the Makefile, and a netlist that still holds an unresolved symbol fails the build.

## 2 Gate drivers over the device budget

A kit buffer and an inverter on each control line would have cost six devices a line, about 170 devices for the drivers alone, which would have pushed the whole circuit past its 400-device budget for the simulation time. Each line is now driven by two kit inverters in a chain, which gives both polarities with four devices.

## 3 Switch resistance sweep that did not converge

A DC sweep of every switch path at once, with tight tolerances, failed its operating point at the slow corner and then ran for more than ten minutes without finishing. The deck was removed. The switch sizes stand on their written reasons until the integrator benches show their settling, and a per-switch check is listed as open.
