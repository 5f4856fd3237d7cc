# sense: trimmed offset measured at the last tried code

The first version of the bench measured the offset after the trim search without setting the code that the search had found. The trim bits still held the last code tried, which is one above the result whenever the last bit is dropped, so the bench reported -0.13 mV, the offset of the code above the result. The bench now applies the found code before the bisection.
