// Kowsig model harness

#include "Vkowsig_model.h"
#include "verilated.h"

#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

// Read an integer plusarg, or keep the default
static long plusarg(VerilatedContext* context, const char* name, long fallback) {
    std::string key = std::string("+") + name + "=";
    const char* match = context->commandArgsPlusMatch(key.c_str() + 1);
    if (!match || !*match) return fallback;
    char* end = nullptr;
    long value = std::strtol(match + key.size(), &end, 10);
    if (*end) {
        std::fprintf(stderr, "harness: %s is not an integer\n", match);
        std::exit(2);
    }
    return value;
}

int main(int argc, char** argv) {
    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    auto model = std::make_unique<Vkowsig_model>(context.get());

    long clocks = plusarg(context.get(), "clocks", 0);
    long trim = plusarg(context.get(), "trim", 0);
    if (clocks <= 0) {
        std::fprintf(stderr, "harness: +clocks=N is required\n");
        return 2;
    }
    if (trim < -31 || trim > 31) {
        std::fprintf(stderr, "harness: trim %ld is outside -31 to 31\n", trim);
        return 2;
    }

    // Open the bit file
    FILE* bits = nullptr;
    const char* bits_arg = context->commandArgsPlusMatch("bits=");
    if (bits_arg && *bits_arg) {
        bits = std::fopen(bits_arg + 6, "w");
        if (!bits) {
            std::fprintf(stderr, "harness: cannot write %s\n", bits_arg + 6);
            return 2;
        }
    }

    // Set the pins, trim as sign and magnitude
    model->test_en = plusarg(context.get(), "test", 0) ? 1 : 0;
    model->level = plusarg(context.get(), "level", 0) & 7;
    model->fsel = plusarg(context.get(), "fsel", 0) & 1;
    model->delay = plusarg(context.get(), "delay", 0) & 15;
    model->trim = trim < 0 ? (32 | (-trim)) : trim;
    model->clk = 0;
    model->rst_n = 0;
    model->eval();
    model->rst_n = 1;
    model->eval();

    // Run the clocks, one rising edge each
    long ones = 0;
    for (long k = 0; k < clocks && !context->gotFinish(); k++) {
        model->clk = 1;
        model->eval();
        model->clk = 0;
        model->eval();
        ones += model->bs;
        if (bits) std::fputc(model->bs ? '1' : '0', bits), std::fputc('\n', bits);
    }
    model->final();
    if (bits) std::fclose(bits);
    std::printf("harness: %ld clocks, %ld ones\n", clocks, ones);
    return 0;
}
