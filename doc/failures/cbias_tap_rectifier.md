# Cascode lift from a drain-clocked rectifier

## What failed

The first lift took its charge from the drain swing through a diode-connected tap onto the cascode gate bank. At ss, 1.08 V, -40 C it gave no lift at all, and the on-phase gate stayed near VDD.

## Cause

The drain is low exactly when the gate needs charge, and the tap device's threshold at -40 C ate the little swing that was left.

## Fix

A cross-coupled doubler clocked from the carrier through the driver's pump outputs, independent of the drain.
