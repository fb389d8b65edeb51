/* Bring-up board around the Verilated logic */

#ifndef CUYLO_BOARD_H
#define CUYLO_BOARD_H

#include <stdint.h>

#include "cuylo.h"

#ifdef __cplusplus
extern "C" {
#endif

enum {
    CUYLO_PIN_REF_CLK,
    CUYLO_PIN_FB,
    CUYLO_PIN_LATE,
    CUYLO_PIN_VLOW,
    CUYLO_PIN_VHIGH,
    CUYLO_PIN_RST_N
};

typedef struct cuylo_board cuylo_board;

/* Host callbacks: run whole reference periods of the loop, print a driver message */
typedef void (*cuylo_advance_fn)(void *host, uint32_t slots);
typedef void (*cuylo_log_fn)(void *host, const char *message);

const char *cuylo_board_abi(void);
const char *cuylo_board_output_names(void);

cuylo_board *cuylo_board_open(uint32_t period_ps, uint32_t bus_timeout_slots,
                              cuylo_advance_fn advance, cuylo_log_fn log, void *host);
void cuylo_board_close(cuylo_board *board);
cuylo_device *cuylo_board_device(cuylo_board *board);
void cuylo_board_abort(cuylo_board *board);
uint64_t cuylo_board_slots(cuylo_board *board);

/* Pins, driven by the host once per reference period */
void cuylo_board_set(cuylo_board *board, int pin, int level);
void cuylo_board_eval(cuylo_board *board);
void cuylo_board_outputs(cuylo_board *board, int32_t *values);
void cuylo_board_edge(cuylo_board *board, int present);
void cuylo_board_drive(cuylo_board *board);

#ifdef __cplusplus
}
#endif

#endif
