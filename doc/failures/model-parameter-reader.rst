Parameter reader and simulator support
======================================

The model's parameter reader stopped on valid files three times before it read them in every
simulator it runs in:

- Icarus 13 split ``corner`` into ``co`` and ``ne``, because it reads ``"\r"`` in a string literal
  as a plain r, so the reader took r for white space. Tab and carriage return are now given as
  byte codes.
- A ``case`` on the parameter name compared zero-width operands in Icarus 13 (``%cmp/u operand
  width mismatch``), stored nothing, and the file then failed the check for a positive vdd. Values
  are now stored by the index of the name.
- Verilator's ``$sscanf`` returns -1 when the input ends before every conversion is made, where
  Icarus returns the number made, so a count could not tell a missing word from a third one.
  Words are now cut from the line by the reader itself, and a value must pass a check of its
  characters before ``$sscanf`` converts it.

The Debian packages that CI installs (Icarus 12.0, Verilator 5.032) then failed to compile the
reader and the testbench, because Icarus 12 takes no string in ``$fgets`` and has neither
``continue`` in a loop nor ``return`` in a task. Lines are now read into a 1024-byte vector and
converted, and the loops and tasks are written without those statements. ``make model-test`` passes
with both the Debian packages and the copies in /usr/local/bin (Icarus 13.0, Verilator 5.046).
