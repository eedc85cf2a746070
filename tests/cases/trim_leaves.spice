* the stand-in top cell is flat, so there are no leaves
