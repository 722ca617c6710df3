| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the input op-amp alone in its follower loop, loaded by the gain network as in the amplifier, worst unity crossing up to 1 GHz | at least 0 | 14.7 | nA | tt sample 7 | 14.7 | 20.6 | met |
