# Coaxtune for developers

This page holds the house style of the project's sources and the rules that
every change keeps. The README says what the IP is and how to run it.

## 1. Sources

Each block is one file in `cells/`, a hand-written SPICE subcircuit. Benches
are plain ngspice decks in `benches/`. Logic is synthesisable SystemVerilog in
`rtl/` with its Icarus benches in `tb/`. The model in `coaxtune/model.py`
reads like the equations it carries. Build steps live in the `Makefile`.

## 2. House style

Every source file starts with one ruled banner that holds its name and a
description of under ten words. Major sections get ruled titles, and values
stand aligned in columns.

A file does not begin by summarising its ports, options or steps. Ports go in
the datasheet's tables and in `doc/blocks.md`.

About three quarters of the comments are bare labels of two to five words.
A plain sentence explains only what an experienced engineer would not expect,
such as a hazard, a workaround or an unusual value. The reason for a device's
size stays beside that device. Every claim in a comment (saturated, matched,
a margin) holds at every corner, or names the run and corner it comes from.

Documents read as a datasheet. Sections are numbered, each table is introduced
by a sentence, and sentences are brief.

## 3. Rules of a change

- `signoff` signs the project off. Only its last line SIGNOFF PASS is a
  sign-off. The project never edits, wraps or works round it.
- A figure not met, or a part not built, stands in `signoff/pending` with its
  figure. A limit is never eased, and a design is never weakened so that a
  fault gets caught.
- A planted fault is a patch in `tests/faults/` that signoff applies to a copy.
  Its first lines say that it is a deliberate test bug.
- A measurement is product code with short tests. Each test has a known
  answer that catches a factor of 2 or a swapped sign, worst-case picks in
  both orders, and a missing or garbled input that must fail.
- Generated files are committed with their generator and say so in their first
  line. GDS, waveforms and extraction output are never committed.
- Test inputs that the project writes go in `tests/cases/`, and files taken
  from elsewhere in `tests/fixtures/`.
