Gap synchroniser with two asynchronous controls
===============================================

The synchroniser that brings ``ref_lost`` into the ckr domain was first
written with an asynchronous set from ``ref_lost`` and an asynchronous reset
from ``rst_n``. Icarus ran it, but Yosys with ``read_slang`` stopped with
"multiple asynchronous loads unsupported".

The synchroniser now has the set alone. ``ref_lost`` is held low in reset
(its own flops are reset), and the two ckr edges that release the logic's
reset also shift zeros through the synchroniser, so its value is known by
the time the first sample is processed. The reset test sees no unknown
output.
