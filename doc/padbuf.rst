Pad buffer
==========

``padbuf`` is the fully differential unity-gain pad buffer that drives 5 pF on each output from -40 to 125 C on a 3.0 to 3.6 V supply. SECDA sizes it (``doc/sizing/padbuf.rst``), and its schematic and its ``op``, ``ac``, ``ac_rs``, ``startup``, ``loop`` and ``cmloop`` benches exist; it has no layout, no ``thd``, ``noise``, ``dc``, ``line`` or ``load`` bench on main yet. ``signoff run signoff/padbuf.toml`` (2026-12-24) ends SIGNOFF OPEN on the schematic, and every row not met after extraction stands in ``signoff/pending`` with its schematic figure. This page is not yet rewritten for the built design.

Rules for the parts not built yet
---------------------------------

These rules come from the second review of the plan and bind the buffer's design procedure and benches once they are written.

- The pair solver evaluates THD and the gain at 3 MHz with tail and pair mismatch included, not only with matched cells. By the second review's hand estimate, a 0.5 % error in one feedback-cell tail alone gives about -60 dB. The ``thd`` and ``ac`` benches run over fixed-seed mismatch samples as a project check before the cells are frozen.
- The crossing study (slow transistors with best-case passives, fast ones with worst-case) runs the ``cmloop``, ``ac`` and ``startup`` benches of ``padbuf`` at every crossed case. The operating point alone cannot show a compensation zero that has moved away from the output pole.
