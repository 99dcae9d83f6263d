# Design failures

Each first cut that missed, with its cause and its fix. Newest last. Figures name the run that made them.

