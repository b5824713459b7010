# slicer: threshold moved with the state of the SR latch

## 1. Failure

With QN and QP wired straight to the SR latch, the trip point found by bisection wandered by about 1.5 mV from code to code and was not monotonic in the input: at code 0 a static +1 mV to +2 mV gave decision 0 on every edge while +0.5 mV gave 1.

## 2. Cause

The NAND inputs load QN and QP with a capacitance that depends on what the latch holds, because the output that moves couples back through the gate of the input device. The StrongARM therefore saw unequal loads that followed the last decision, which is a hysteresis of a few millivolts, and the operating point of an unset latch added a random start.

## 3. Fix

The slicer now drives QN and QP through two inverters on each side. The latch nodes see the same two small inverters at every reset, whatever the SR latch holds. The two stages add two small gate delays to the clock-to-output time.

## 4. Run

Scratch bisection at tt on the slicer with the SR latch load, before and after the buffers (static input from -2 mV to +2 mV in 0.5 mV steps, code 0). After the fix the decisions are monotonic and the trip points at codes +1 and -1 are symmetric.
