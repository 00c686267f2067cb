# Known misses

Test cases that fail and are kept, with their reasons. None at present.
