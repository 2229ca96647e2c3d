ERROR: extraction aborted
Segmentation fault (core dumped)
