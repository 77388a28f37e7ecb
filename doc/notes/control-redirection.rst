Comparison signs in ngspice control blocks
==========================================

In the first offset search, ``if $decided < 0.9`` was read as an input redirection from a file named ``0.9)``, so
every step took the same branch and the search ran to one end of its bracket. The control language wants ``lt``
and ``gt`` in such tests.
