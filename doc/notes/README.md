# Design notes

Each note records one design failure met during design, with its cause and fix. The decks that the notes name (such as sw_tt, b1_ssc or the development S-parameter and noise decks) were development runs on the schematic and are not kept in the repository. The figures that the project stands on come from the benches in benches/ under `signoff run`, as README.md lists them.
