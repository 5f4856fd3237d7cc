// =============================================================================
// logic_bench.cpp    control logic closed around the loop model
// =============================================================================

#include <cstdio>

int main()
{
    std::fprintf(stderr, "logic_bench: not built yet\n");
    return 1;
}
