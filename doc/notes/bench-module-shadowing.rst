Model bench shadowing the model package
=======================================

In the first clean-clone run of CI, the planted faults of the model bench and the logic bench
stopped with an ImportError instead of failing their rows. signoff runs a fault in a copy of the
project with the copy's root on the Python path, so the benches skipped their own insertion of
the root, which they made only when the root was missing. The script's own folder, ``benches/``,
then came first, and ``benches/model.py`` was found in place of the ``model`` package, by the
model bench itself and by the cocotb process of the logic bench. The bench was renamed
``benches/model_bench.py`` and every script now puts the root first on the path. With the root on
``PYTHONPATH`` in a copy, the logic bench then read 34 unknown outputs with the gearbox fault and
none without it. The next clean-clone CI saw both faults fail their rows under the faults check.
