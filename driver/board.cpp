// Verilated logic on a bring-up board

#include "board.h"

#include <cstdio>
#include <memory>

#include "Vcuylo_logic.h"
#include "verilated.h"

namespace {

enum class Phase { idle, requested, setup, access, done };

}  // namespace

struct cuylo_board {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vcuylo_logic> top;
    uint32_t period_ps;
    uint32_t bus_timeout_slots;
    cuylo_advance_fn advance;
    cuylo_log_fn log;
    void *host;
    uint64_t slots;
    int aborted;

    Phase phase;
    int write;
    unsigned address;
    uint16_t data;
    uint16_t read_data;

    cuylo_port port;
    cuylo_device device;
};

namespace {

int transfer(cuylo_board *board, int write, unsigned address, uint16_t data, uint16_t *value)
{
    if (board->aborted || board->phase != Phase::idle)
        return CUYLO_ERR_BUS;
    board->write = write;
    board->address = address & 0x3f;
    board->data = data;
    board->phase = Phase::requested;

    // Hold the transfer while the reference is missing, up to the bus time-out
    for (uint32_t k = 0; k < board->bus_timeout_slots; k++) {
        board->advance(board->host, 1);
        if (board->aborted)
            return CUYLO_ERR_BUS;
        if (board->phase == Phase::done) {
            board->phase = Phase::idle;
            if (value)
                *value = board->read_data;
            return CUYLO_OK;
        }
    }
    board->phase = Phase::idle;
    return CUYLO_ERR_BUS;
}

int port_read(void *context, unsigned address, uint16_t *value)
{
    return transfer(static_cast<cuylo_board *>(context), 0, address, 0, value);
}

int port_write(void *context, unsigned address, uint16_t value)
{
    return transfer(static_cast<cuylo_board *>(context), 1, address, value, nullptr);
}

void port_delay(void *context, uint32_t ns)
{
    auto *board = static_cast<cuylo_board *>(context);
    uint64_t slots = (static_cast<uint64_t>(ns) * 1000 + board->period_ps - 1) / board->period_ps;

    if (ns > 0 && slots == 0)
        slots = 1;
    if (slots > 0 && !board->aborted)
        board->advance(board->host, static_cast<uint32_t>(slots));
}

uint64_t port_now(void *context)
{
    auto *board = static_cast<cuylo_board *>(context);
    return board->slots * board->period_ps / 1000;
}

int port_lol(void *context)
{
    return static_cast<cuylo_board *>(context)->top->lol;
}

void port_log(void *context, const char *message)
{
    auto *board = static_cast<cuylo_board *>(context);
    if (board->log)
        board->log(board->host, message);
}

}  // namespace

extern "C" {

const char *cuylo_board_abi(void)
{
    static char text[96];
    std::snprintf(text, sizeof text, "cuylo-bringup 1 device=%zu config=%zu recovery=%zu",
                  sizeof(cuylo_device), sizeof(cuylo_config), sizeof(cuylo_recovery));
    return text;
}

const char *cuylo_board_output_names(void)
{
    return "band,fine,cp_code,n,force_tap,hold,realign,late_clr,wd_bound,en,settle,lock,lol";
}

cuylo_board *cuylo_board_open(uint32_t period_ps, uint32_t bus_timeout_slots,
                              cuylo_advance_fn advance, cuylo_log_fn log, void *host)
{
    if (period_ps == 0 || bus_timeout_slots == 0 || !advance)
        return nullptr;

    auto *board = new cuylo_board();
    board->context = std::make_unique<VerilatedContext>();
    board->context->randReset(0);
    board->top = std::make_unique<Vcuylo_logic>(board->context.get(), "cuylo_logic");
    board->period_ps = period_ps;
    board->bus_timeout_slots = bus_timeout_slots;
    board->advance = advance;
    board->log = log;
    board->host = host;
    board->phase = Phase::idle;

    // Start every input at a known level with reset asserted
    Vcuylo_logic *top = board->top.get();
    top->ref_clk = 0;
    top->fb = 1;
    top->rst_n = 0;
    top->late = 0;
    top->vlow = 0;
    top->vhigh = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    top->eval();

    board->port = cuylo_port{board, port_read, port_write, port_delay, port_now, port_lol, port_log};
    cuylo_init(&board->device, &board->port);
    return board;
}

void cuylo_board_close(cuylo_board *board)
{
    if (!board)
        return;
    board->top->final();
    delete board;
}

cuylo_device *cuylo_board_device(cuylo_board *board)
{
    return &board->device;
}

void cuylo_board_abort(cuylo_board *board)
{
    board->aborted = 1;
}

uint64_t cuylo_board_slots(cuylo_board *board)
{
    return board->slots;
}

void cuylo_board_set(cuylo_board *board, int pin, int level)
{
    Vcuylo_logic *top = board->top.get();
    uint8_t bit = level ? 1 : 0;

    switch (pin) {
    case CUYLO_PIN_REF_CLK: top->ref_clk = bit; break;
    case CUYLO_PIN_FB: top->fb = bit; break;
    case CUYLO_PIN_LATE: top->late = bit; break;
    case CUYLO_PIN_VLOW: top->vlow = bit; break;
    case CUYLO_PIN_VHIGH: top->vhigh = bit; break;
    case CUYLO_PIN_RST_N: top->rst_n = bit; break;
    default: break;
    }
}

void cuylo_board_eval(cuylo_board *board)
{
    board->top->eval();
}

void cuylo_board_outputs(cuylo_board *board, int32_t *values)
{
    const Vcuylo_logic *top = board->top.get();
    values[0] = top->band;
    values[1] = top->fine;
    values[2] = top->cp_code;
    values[3] = top->n;
    values[4] = top->force_tap;
    values[5] = top->hold;
    values[6] = top->realign;
    values[7] = top->late_clr;
    values[8] = top->wd_bound;
    values[9] = top->en;
    values[10] = top->settle;
    values[11] = top->lock;
    values[12] = top->lol;
}

void cuylo_board_edge(cuylo_board *board, int present)
{
    Vcuylo_logic *top = board->top.get();

    board->slots++;
    if (!present)
        return;

    // Take the read word as the edge that ends the access phase samples it
    if (board->phase == Phase::access)
        board->read_data = top->prdata;
    top->ref_clk = 1;
    top->eval();

    if (board->phase == Phase::setup)
        board->phase = Phase::access;
    else if (board->phase == Phase::access)
        board->phase = Phase::done;
}

void cuylo_board_drive(cuylo_board *board)
{
    Vcuylo_logic *top = board->top.get();

    if (board->phase == Phase::requested)
        board->phase = Phase::setup;
    bool selected = board->phase == Phase::setup || board->phase == Phase::access;
    top->psel = selected;
    top->penable = board->phase == Phase::access;
    top->pwrite = selected && board->write;
    top->paddr = selected ? board->address : 0;
    top->pwdata = selected && board->write ? board->data : 0;
    top->eval();
}

}  // extern "C"
