# Ring divider reset

The divide-by-16 behind the ring forced each toggle stage's output high with a NAND while ring_en
was low, but left the master forced to the opposite level. A stage whose clock was high at
release copied that level through its open slave and toggled at once, so ring_out rose right
after ring_en and fell 1.5 loop periods later (`dqs_ring` deck, tt, schematic).

The master output is now forced low by a NOR while the output is forced high, which is the state
the stage holds between clock edges, so release never toggles it. ring_out now rises on the
eighth divider clock edge after ring_en at tt, ss and ff (ring_divide_ratio = 16).
